# Comparator offset moves at low common mode

## What we saw

The offset bench with the kit's mismatch gave, in the first cut, an offset change of 0.76 mV and 3.56 mV over 0.05 to 0.5 V (tt, samples 1 and 2) against the specification's 1.0 mV. The offset is nearly flat from 0.5 V to 0.25 V and moves below 0.13 V.

## Cause

Single-device threshold shifts of 5 mV on a plain copy of the circuit (tt, no mismatch), referred to the input:

| Device shifted | 0.5 V | 0.25 V | 0.1 V | 0.05 V | 10.8 mV |
|---|---|---|---|---|---|
| latch PMOS 8u/0.5u | 0.54 | 1.48 | 3.44 | 4.79 | 6.35 |
| latch NMOS 1u/0.2u | 0.61 | 0.97 | 1.62 | 2.06 | 2.56 |
| input pair, 5 mV | 5.00 | 5.00 | 5.00 | 5.00 | 5.00 |
| input pair, 1 % width | 0.57 | 0.69 | 0.75 | 0.78 | 0.80 |
| reset devices | below 0.02 at every common mode | | | | |

Weighted by the kit's threshold sigma (2.2 mV um for PMOS, 3.9 mV um for NMOS), the latch NMOS of 0.2 um2 dominated the change, ahead of the latch PMOS. Both enter through the gain that the input pair builds on dp and dn before the latch takes over, and that gain collapses at low common mode.

A transient with 1 mV in shows why. At 0.5 V the pair stays saturated until dp reaches about 0.55 V and dp - dn peaks near 9 mV. At 0.1 V and below, dp runs into the tail node at about Vcm + |Vt| of the pair (0.47 V at tt with the bulk on vdda) and dp - dn falls back to zero within 0.3 ns. The latch PMOS only take over once dp exceeds their own |Vt| plus the output level (about 0.1 V by then), so the outputs regenerate on latch mismatch alone. The two thresholds are close at every corner: the pair's |Vt| with body effect is 0.47 to 0.51 V at tt, and the lowest latch PMOS |Vt| with no body bias is 0.36 V (L = 1u), which leaves about 0.1 V for the output rise and the pair's saturation voltage.

## Attempts

- Latch PMOS bulk on its own source (8u/0.5u and 4u/1u). The decision flipped sign and the bisection could not bracket the offset. With the channel barely on, the gate-to-well and gate-to-source charge of each latch PMOS couples its integration node into the opposite output, and at this size that wrong-way path is stronger than the conduction before the NMOS latch engages.
- Latch PMOS bulk on its source or on the tail, at 2u/0.25u so that the coupling stays small. The sign is right, but the latch PMOS shift still reads 0.44 to 0.67 mV at 0.5 V and 4.1 to 4.2 mV at 10.8 mV, and the smaller area triples its sigma. No gain.
- Input pair toward weak inversion (16u/0.25u, 24u/0.18u, 32u/0.13u, tail 1u/1u). A DC sweep of the pair alone shows gm/I nearly flat with common mode at 32u/0.13u (25.5 to 24.3 per volt at tt, 35.5 to 32.6 at ss), but in the transient the pair still leaves saturation before the latch trips at low common mode. The latch PMOS shift read 0.5, 1.7 and 3.8 mV at 0.5, 0.1 and 10.8 mV. Stronger inversion (8u/0.13u, tail 2u/0.5u) raises the ceiling a little and lowers gm/I, and came out worse (0.6 and 6.5 mV).
- Latch NMOS from 1u/0.2u to 2u/1u, kept in this pass. Its threshold sigma falls from 8.7 to 2.8 mV and its shift now reads 0.62, 1.20 and 1.85 mV at 0.5, 0.1 and 10.8 mV per 5 mV. The decision time at ss rises to 7.72 ns. With 2u/0.5u the shift came out worse (0.79 to 3.13 mV).

## Result

With the 2u/1u latch NMOS the offset bench at tt with 8 samples gave these changes (mV):

| Sample | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 |
|---|---|---|---|---|---|---|---|---|
| 0.05 to 0.5 V | 0.17 | 0.46 | 1.48 | 1.45 | 3.32 | 1.56 | 2.67 | 0.24 |
| all ten decisions | 0.21 | 0.59 | 1.89 | 1.99 | 4.35 | 2.10 | 3.49 | 0.34 |

Samples 1 and 2 improved from 0.76 and 3.56 mV, but five of eight samples still miss the specification's 1.0 mV, and the limit stays unmet at tt. The ss and ff corners were not run with this sizing.

## Third pass: threshold margin by length and bulk

The kit's PMOS have a reverse short-channel effect, so a short input pair with its bulk on vdda and a long latch PMOS with its bulk off vdda should open a threshold margin between the pair's saturation limit and the latch trip. Each attempt below was checked with a 5 mV threshold shift on one device (tt, no mismatch, bisected in 11 steps) and is given as the input-referred shift in mV at 0.5 V, 0.1 V and 10.8 mV common mode. The second-pass sizing reads 0.52, 3.53 and 6.34 mV for MLATPP on the same setup.

- Pair 16u/0.13u (ng=8), latch PMOS 2u/0.5u, bulk on source, tail or vdda. MLATPP read 0.69, 4.33, 8.68 (source), 0.54, 4.29, 9.54 (tail) and 0.54, 4.03, 9.39 (vdda). A 1u/0.5u latch PMOS on its source read 0.65, 3.60, 6.69. All are worse than the second pass at low common mode.
- Pair 16u/0.13u, latch PMOS 4u/1u (ng=2) on the tail. 0.88 mV at 0.5 V and 10.5 mV at 0.25 V, and no bracket below 0.25 V even without a shift. On its source the decision had the wrong sign everywhere (see the note on the latch PMOS bulk coupling).
- Same-size dummy PMOS on each side (gate on the output, source, drain and bulk on that side's integration node) to cancel the gate-to-well coupling. With pair 16u/0.13u and latch PMOS 4u/1u on their sources, MLATPP read -0.09, 1.28 and 2.55, but a 5 mV shift on the latch NMOS (2u/1u) read 4.50 mV at 0.5 V and left the ±20 mV range at 0.1 V and 10.8 mV. A 4u/1u latch NMOS gave MLATPP -0.19, 0.25, 0.74 and the NMOS again 4.22 mV at 0.5 V and out of range below. With the 8u/0.5u pair the NMOS read 5.5 mV at 0.5 V.
- Dummies with a short latch PMOS (2u/0.13u on its source). The latch NMOS drops out (0.13 and 0.19 mV at 0.5 V and 10.8 mV), but MLATPP reads 0.46 and 6.58, and its threshold sigma of 4.3 mV at this area gives about 5 mV of offset change per device. A 4u/0.5u latch PMOS read 0.30 mV at 0.5 V and out of range at 10.8 mV.
- Dummies on the second-pass latch (bulk on vdda). MLATPP read 0.28, 4.74 and 9.80.
- Latch PMOS 16u/1u (ng=8) on vdda, with either pair and a 2u/1u or 4u/1u latch NMOS. No full decision 12.5 ns after the clock at tt.
- Pair 4u/0.13u (ng=2), second-pass latch. MLATPP 0.56 and 6.87, latch NMOS 0.62 and 2.19 at 0.5 V and 10.8 mV, the same as the second pass.

A transient with 1 mV in at 10.8 mV shows why the short pair gives no margin. The 16u/0.13u pair runs near weak inversion with a tail node of 0.53 to 0.57 V, against 0.60 to 0.65 V for the 8u/0.5u pair, so its higher threshold is spent on a smaller gate overdrive. dp - dn peaks at 5.6 mV 0.5 ns after the clock and collapses once dp reaches about 0.55 V, where the 8u/0.5u pair also collapsed. The latch PMOS threshold does come down by about 0.1 V with the bulk on the source, but every way of using it either couples the outputs the wrong way, lifts them with the tail, or makes the PMOS latch too slow to regenerate before the latch NMOS turn on. In the last case the NMOS decide on an output difference that the collapsed pair no longer feeds. No third-pass sizing beat the second pass, so the schematic keeps the second-pass sizing.

With the second-pass sizing kept, the offset bench with 8 samples gave these changes (mV) at the three corners:

| Corner | Range | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0.05 to 0.5 V | 0.17 | 0.46 | 1.48 | 1.45 | 3.32 | 1.56 | 2.67 | 0.24 |
| tt | all ten decisions | 0.21 | 0.59 | 1.89 | 1.99 | 4.35 | 2.10 | 3.49 | 0.34 |
| ss | 0.05 to 0.5 V | 0.41 | 0.10 | 0.92 | 1.18 | 2.80 | 0.94 | 2.51 | 0.07 |
| ss | all ten decisions | 0.59 | 0.17 | 1.19 | 1.82 | 3.96 | 1.36 | 3.54 | 0.13 |
| ff | 0.05 to 0.5 V | 0.18 | 1.16 | 2.64 | 1.62 | 4.36 | 2.47 | 3.04 | 0.74 |
| ff | all ten decisions | 0.24 | 1.46 | 3.25 | 2.08 | 5.39 | 3.13 | 3.76 | 0.95 |

The specification's 1.0 mV is missed at every corner (five of eight samples at tt, three at ss, six at ff), and the 0.5 mV design target is missed by six or seven samples at each corner. Sample 5 is the worst everywhere.

## Open

The latch mismatch must reach the input through a gain that holds at 10 mV common mode, and in this StrongARM it cannot while the pair's saturation ceiling and the latch PMOS trip sit within 0.1 V of each other. Sizing alone would need roughly ten times less latch mismatch at the same gain. Two changes look worth a run, and both go beyond this block's sizing:
- a double-tail comparator, whose pre-amplifier integrates until an NMOS threshold (0.2 V at tt) instead of a PMOS one, which leaves about 0.3 V of headroom at a common mode of 0 V;
- a switching scheme that holds the comparator's common mode away from ground.

## Fourth pass: unit devices, area on the latch

The comparator is now typed out by `xschem/gen_comparator.py` as rows of unit instances, each with its own mismatch draw, with dummies at the row ends. Two leads from the design review were tried first, each checked with a 5 mV threshold shift on one side (`python3 -m sar10_extract.contributors --kinds vt`, tt, no mismatch, 10 steps).

- Pair 4 units of 2u/0.13u on vdda, latch PMOS 4 units of 2u/1u or 0.5u/1u with each well on its own source. The offset left the ±20 mV range at tt. A transient at 0.5 V with 1 mV in shows the outputs following the opposite integration node through the gate-to-well capacitance up to 0.4 V, with the wrong sign, before either latch PMOS conducts. A single 0.5u/1u unit decides the right way but is too weak, so dp and dn run up to the tail and the latch decides on its own mismatch.
- Latch PMOS 4 units of 2u/1u or 2u/2u with the bulk on vdda. 2u/2u again left the range. 2u/1u read 0.10, 1.16 and 1.59 mV/mV at 0.5 V, 0.05 V and 10.8 mV, and the latch NMOS 3.6 mV/mV at 10.8 mV, because the slow latch PMOS leave the decision to the NMOS.

The gain that the pair builds before the latch takes over is about 2 at 10.8 mV and 3 to 4 at 0.5 V (tt, noise bench) for every sizing we tried, so the kit leaves no threshold margin to open between the pair's saturation ceiling and the latch turn-on with the bulk on vdda. We kept the pair and latch PMOS at 0.5 um with the bulk on vdda and spent area and current on the latch, the integration capacitance and the tail, each pass measured with `signoff sim -j 1 signoff/sar10.toml comparator_offset --corner tt --samples 8` (offset change in mV, samples 1 to 8).

| Pass | Pair, latch PMOS, latch NMOS (units a side) | Tail, Cint a side | t_decision at ss (ns) | Current at tt (uA) | 0.05 to 0.5 V | All ten decisions |
|---|---|---|---|---|---|---|
| second pass | 8u/0.5u, 8u/0.5u, 2u/1u (single devices) | 1u/0.5u, 10 fF | 7.65 | 2.8 | 0.17 0.46 1.48 1.45 3.32 1.56 2.67 0.24 | 0.21 0.59 1.89 1.99 4.35 2.10 3.49 0.34 |
| 1 | 8 x 2u/0.5u, 8 x 2u/0.5u, 8 x 1u/1u | 8 x 2u/0.5u, 8 x 2.6u | 6.62 | 9.3 | 2.58 0.90 0.98 0.05 2.87 1.01 2.19 0.63 | 3.08 1.05 1.17 0.06 3.36 1.12 2.57 0.77 |
| 2 | 8 x 2u/0.5u, 16 x 2u/0.5u, 16 x 1u/1u | 12 x 2u/0.5u, 6 x 2.6u | 7.21 | 13.4 | 0.52 0.49 0.22 0.86 2.11 1.43 0.16 1.03 | 0.63 0.53 0.29 1.04 2.41 1.62 0.16 1.21 |
| 3 | 10 x 2u/0.5u, 16 x 2u/0.5u, 16 x 1u/1u | 10 x 2u/0.5u, 8 x 2.6u | 7.09 | 14 | 1.19 0.62 0.07 1.22 0.43 1.71 0.22 1.13 | 1.45 0.77 0.07 1.47 0.43 1.96 0.22 1.36 |

Decision time is the worse of -40 C and 125 C at ss on the decision bench. The current is the comparator's own supply over five decisions at 0.25 V common mode, ten a microsecond, at tt and 27 C, from a short deck that is not kept. The decision bench now prints the same figure (i_comparator_ua) for each of its cases, 13.6 and 15.8 uA at tt and -40 C and 125 C for pass 3. Pass 2 was measured with the decision deck on a netlist from `gen_comparator.py --spice` before it was written to the schematic.

- Pass 1 doubled the latch PMOS and quadrupled the latch NMOS area, in units, with eight times the integration capacitance and a tail strong enough for 0.5 V at ss. The worst sample fell from 3.32 to 2.87 mV. The contributor table put a root-sum sigma of 1.19 mV on the locked range (1.41 mV over all decisions), with the latch PMOS threshold and length still first.
- Pass 2 doubled the latch again. A stronger tail with less capacitance kept the decision time, but a faster rise of dp and dn lowers the gain at low common mode, so the table only fell to 1.15 mV. The worst sample was 2.11 mV.
- Pass 3 widened the pair by a quarter, which buys the decision time at 0.5 V and ss back, so the tail could stay at 10 units with 8 capacitor units. The table gives 1.02 mV (1.21 mV over all decisions, see the note on offset contributors), and the worst sample is 1.71 mV (1.96 mV over all decisions).

Pass 3 is the schematic. Its current of about 14 uA at tt is above the 12 uA that the plan's budget gives the comparator and well inside the specification's 40 uA for the converter. We spent it because the offset change is the row that is missed.

Pass 3 at every corner, `signoff sim -j 1 signoff/sar10.toml comparator_offset --corner CORNER --samples 8` (mV):

| Corner | Range | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0.05 to 0.5 V | 1.19 | 0.62 | 0.07 | 1.22 | 0.43 | 1.71 | 0.22 | 1.13 |
| tt | all ten decisions | 1.45 | 0.77 | 0.07 | 1.47 | 0.43 | 1.96 | 0.22 | 1.36 |
| ss | 0.05 to 0.5 V | 0.64 | 0.32 | 0.27 | 0.77 | 0.35 | 1.53 | 0.14 | 0.53 |
| ss | all ten decisions | 0.82 | 0.46 | 0.30 | 0.98 | 0.35 | 1.78 | 0.21 | 0.65 |
| ff | 0.05 to 0.5 V | 1.72 | 0.98 | 0.17 | 1.73 | 0.68 | 2.08 | 0.62 | 1.88 |
| ff | all ten decisions | 2.01 | 1.16 | 0.21 | 2.02 | 0.74 | 2.36 | 0.66 | 2.20 |

The worst sample fell from 3.32 / 2.80 / 4.36 mV (tt / ss / ff) to 1.71 / 1.53 / 2.08 mV, and over all decisions from 4.35 / 3.96 / 5.39 to 1.96 / 1.78 / 2.36 mV. The specification's 1.0 mV is still missed by three samples at tt, one at ss and four at ff, and the 0.5 mV target by most samples.

## Open

Three recorded passes on the unit-device comparator leave offset_vs_cm and offset_all_decisions unmet, with the best figures above (pass 3). The gain in front of the latch is about 2 at the last decision's common mode and 3 to 4 at 0.5 V at tt, and no length or bulk choice of the kit's lv devices that keeps the decision right raises the first. What remains is area. The root-sum sigma of the change is near 1 mV, and halving it would take about four times the latch area, which the decision time at ss (7.1 ns now) does not allow at this tail current. The two changes named after the third pass (a double-tail comparator, or a switching scheme that holds the common mode away from ground) remain the candidates, and both go beyond this block's sizing.

The clock inverter (3 + 3 units) drives 10 tail units and four resets. At ss and -40 C, clkb falls from 90 % to 10 % in 0.16 ns while the kit buffer's clkc rises in 0.07 ns (0.12 ns against 0.05 ns at ff and 125 C). The decision bench includes this edge. An inverter of about 8 + 8 units would keep clkb within the buffer's edge. It was not changed, because the offset runs above could not be repeated for it. When it was tried on the drawn cell (see the note on decision time after extraction), its longer clock wiring made the decision 0.1 ns slower, and it was not kept.
