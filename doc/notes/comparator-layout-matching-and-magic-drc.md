# Comparator layout: capacitor matching, pair centre and Magic's DRC

## What we saw

The drawn comparator passed the kit's DRC and LVS, but it had three weaknesses.

- Magic's own DRC, which the build only printed, reported 12 Via4 too close to a MIM (MIM.i, 0.80 um where 0.81 um is asked). They were the vss drops of the bottom plates, placed midway between two capacitor columns 1.8 um apart.
- All eight dn integration capacitors sat on the left half and all eight dp ones on the right, about 20 um apart. A gradient across the cell would appear as offset that no extraction shows.
- The input pair row left its three centre slots empty for the track crossover, so the inner pair units had no neighbour on one side.

The unit counts and sizes were also typed twice, in the schematic generator and in the layout script, so that a sizing change or the tail-length fault had to be made in three places (both tables and the committed schematic).

## Fix

- The capacitors are now two rows of eight units straddling the two dn~dp tracks of the middle channel. Each column holds two units of one net, in the order dn dp dp dn dp dn dn dp, so that both nets are common-centroid and each half is the mirror image of the other with the sides exchanged, as in the device rows. A TopMetal1 strip joins a column's two top plates and drops through TopVia1, Via4 and Via3 straight onto its own net's track, so no net needs a jog under the other's track.
- The column pitch grew from 4.4 to 4.6 um, which puts the bottom-plate Via4 0.9 um from the nearest MIM. The gap between the rows grew by 0.6 um so that each TopVia1 keeps Magic's spacing to the MIM contacts (MIM.c, MIM.d and M5.b together).
- Three pair dummies (gate on vdda, drain and source on tail) fill the centre of the pair row, and the schematic has them too (MDIN0 to MDIN4). Their gates stop on the vdda track above the crossover.
- `xschem/sar10_comparator_sizes.txt` holds every size and count of the schematic's devices. The generator and the layout script both read it, and `make` types the schematic out again when the table or the generator changes. The layout's rail-only fillers take their sizes from the table and keep their counts in the layout script.
- Magic's DRC now prints a total line for each cell, and the GDS rule fails when the total is not zero or is missing.

Every matched row, the mirrored halves and the swapped tracks are as before. The cell keeps its outline of 43.20 x 41.79 um.

## Results

All runs are on commit 34b76e6 in its own worktree, with `PDK_ROOT=/opt/pdk`.

| Check | Before (94b680f) | After |
|---|---|---|
| Magic DRC, comparator and SR latch (`make all`) | 12 x MIM.i, and no total | 0 and 0 |
| Kit DRC, LVS and PEX (`signoff run signoff/sar10_comparator.toml --only drc,lvs,pex`) | not run here | pass, both cells |
| `make rules` (LU.b, wide-metal spacing) | not run here | pass, both cells |
| dn against dp wiring (`make symmetry`) | 40.023 and 40.035 fF | 42.323 and 42.280 fF (0.10 %) |
| outn against outp wiring | 51.961 and 51.937 fF | 52.143 and 52.156 fF (0.03 %) |
| clkb to dn and dp | 0.058 and 0.051 fF | 0.077 and 0.045 fF |
| clkc to dn and dp | 0.011 and 0.001 fF | 0.017 and 0.002 fF |

The integration nodes gained 2.3 fF each, most of it the dn and dp tracks, which now run out to the outer capacitor columns at 17.3 um from the centre.

The decision testbench (`signoff sim signoff/sar10.toml comparator_decision --corner ss --out build/decision_ss`, extracted comparator and SR latch) gives 7.371 ns at -40 C and 6.564 ns at 125 C against the limit of 8 ns. The README's figures from the earlier layout were 7.36 and 6.54 ns. The two polarities agree within 0.04 ns at each common mode and temperature.

The offset bench without mismatch (`signoff sim signoff/sar10.toml comparator_offset --corner tt --samples 0 --out build/offset_tt`) gives an offset change of 0.0098 mV over the ten decision common modes, as before, with the offset at -0.0342 mV at 0.5 V and -0.0244 mV at 0.05 V. The bench's bisection step is about 0.01 mV, so the layout adds no systematic offset that it can see. Mismatch samples were not run.

## Planted faults

Each patch was applied with `patch -p1` to a separate worktree of 34b76e6.

- Tail length: `make layout netlists` regenerates the schematic from the patched table and draws the 5u tail units (Magic DRC total 0, LVS passes). The decision testbench at ss gives 22.14 ns at -40 C and 23.58 ns at 125 C, so decision_time fails as it must. The kit's DRC flags LU.a at the two outer tail units of the widened clock row.
- Clock spine: Magic DRC total 0, the kit's DRC and LVS pass, and `make symmetry` fails with clkb to dn 0.651 fF and clkb to dp 0.170 fF.
