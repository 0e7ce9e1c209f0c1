# Comparator decision time after extraction

## What we saw

With the third-pass sizes (pair 10 units a side, tail 10 units, latch PMOS and NMOS 16 units a side, 8 capacitor units a side) the drawn comparator decided 1 mV in 8.51 ns at ss and -40 C and in 7.56 ns at 125 C on the extracted netlists, against the specification's 8 ns. The note on offset drift at low common mode records 7.09 ns for the schematic without wire loads. Every other figure in this note comes from the decision testbench as it stands (the sampled arrays and the SR latch load).

The slow case is the 0.5 V common mode at both temperatures. The low common-mode end decides in 3.0 to 4.2 ns. The two polarities agree within 0.02 ns everywhere, so the miss is speed, not balance.

## Cause

At 0.5 V common mode and ss the tail has about 0.1 V of headroom and runs in triode, so the current that integrates on dp and dn is small. The layout adds 37 fF to each integration node and 52 fF to each output, which the schematic did not carry. Integration at the high common mode is the part that grew, not the clock edge or the regeneration.

## Passes

Each size change went into both the generator's table and the layout table. DRC, LVS and the balance check passed before the simulation was counted. The figures are `t_decision_ns` from `signoff sim signoff/sar10.toml comparator_decision --corner ss` on the extracted netlists.

| Pass | Change | -40 C (ns) | 125 C (ns) | Comparator current at ss, -40 / 125 C (uA) |
|---|---|---|---|---|
| start | third-pass sizes | 8.51 | 7.56 | 12.0 / 14.0 |
| A | clock inverter 8 + 8 units, four of each at each end of the clock and reset rows | 8.61 | 7.61 | 12.3 / 14.4 |
| B | pair 12 units a side, tail 14 units, clock inverter 3 + 3 | 7.36 | 6.54 | 13.1 / 15.2 |

Pass A was slower. The stronger inverter needs clock tracks over the whole width and a second pair of clock spines, and that wiring cost more than the faster clkb edge gained. The five extra units of each kind added to the extracted start without their wiring gave 8.49 and 7.51 ns, so the edge is worth only 0.02 to 0.05 ns. We kept 3 + 3 units.

Before drawing pass B we edited the extracted subcircuit of the start in the testbench's own run folder and ran ngspice on it directly, to rank the other levers. These runs are not sign-off runs.

| Change to the extracted start | -40 C (ns) | 125 C (ns) |
|---|---|---|
| tail 14 units | 8.03 | 7.06 |
| 6 capacitor units a side | 7.99 | 7.29 |
| pair 12 units a side | 7.80 | 7.01 |
| tail 14, 6 capacitor units | 7.54 | 6.81 |
| pair 12, tail 14 | 7.31 | 6.52 |

A wider pair lowers its gate drive for the same current, which leaves the tail more headroom at 0.5 V. We chose the wider pair and tail over fewer capacitor units, because the capacitors set the noise and the gain at low common mode that the offset change depends on.

## Pass B as drawn

The pair row grows by two units at each end, in the same common-centroid pattern (the left half is BAABABBAABBA with A for inp, and the right half its mirror image with the sides exchanged). The ties of the first latch PMOS row move out one slot, so that they stay clear of the new pair drains on the shared Metal2 lines. The four extra tail units fill free slots of the clock row.

The cell measures 43.20 x 41.79 um (1805 um2), against 40.29 x 41.79 um (1684 um2) at the start. The extracted wiring of each net, summed over every coupling of that net:

| Net | Start (fF) | Pass B (fF) |
|---|---|---|
| outn, outp | 51.96, 51.94 | 51.96, 51.94 |
| dn, dp | 37.02, 37.02 | 40.02, 40.03 |
| tail | 30.90 | 39.17 |
| clkb | 26.04 | 27.96 |
| clkc | 20.07 | 20.15 |
| inn, inp | 14.88, 14.75 | 17.67, 17.53 |
| vdda | 70.29 | 79.76 |
| vss | 61.84 | 61.33 |

The largest single term is still 20.7 fF between outn and outp. The balance check gives dn and dp within 0.03 % and outn and outp within 0.05 %, and at most 0.06 fF from either clock to either integration node.

Each input gains two gate units and 2.8 fF of wiring, which adds to the top plate's parasitic. The top-plate gain row should be run again with this cell.

## Other rows on the extracted netlists

| Row | Command | Result |
|---|---|---|
| noise | `signoff sim -j 2 signoff/sar10.toml comparator_noise --corner ff` | 0.31 mV rms at -40 C, 0.40 mV rms at 125 C (limit 0.5) |
| noise | same, `--corner tt` | 0.28 and 0.35 mV rms |
| noise | same, `--corner ss` | 0.24 and 0.31 mV rms |
| decision_time | `signoff sim signoff/sar10.toml comparator_decision --corner tt` | 3.08 and 3.82 ns, comparator current 16.2 and 18.6 uA at -40 and 125 C |
| decision_time | `signoff sim signoff/sar10_comparator.toml comparator_decision --corner ss` | 7.36 and 6.54 ns |

The noise is lower than on the schematic (0.48 mV rms worst), because the extracted wiring adds to the integration capacitance.

The offset testbench at tt with 8 samples (`signoff sim -j 2 signoff/sar10.toml comparator_offset --corner tt --samples 8`) gave these changes (mV) on the extracted netlists:

| Range | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 |
|---|---|---|---|---|---|---|---|---|
| 0.05 to 0.5 V | 0.07 | 0.33 | 0.57 | 1.40 | 0.24 | 0.16 | 0.24 | 1.01 |
| all ten decisions | 0.07 | 0.39 | 0.65 | 1.67 | 0.30 | 0.16 | 0.27 | 1.14 |

The worst sample is 1.40 mV (1.67 mV over all decisions), against 1.71 and 1.96 mV for the third-pass schematic at tt, and two samples still miss the specification's 1.0 mV. The samples draw on a different set of unit instances than the schematic runs did, so the two tables compare only as distributions. The ss and ff corners were not run on the extracted netlists.

## Planted fault

The tail-length fault now types 5u for 0.5u in the generator's table, in the schematic it writes and in the layout table, with the clock row widened so that the long units still draw. Applied to a copy of the project and built with `make layout netlists`, it passed LVS and pex on the comparator's own configuration, and KLayout's latch-up rule flagged the tail units farthest from the row's ties. `signoff sim signoff/sar10.toml comparator_decision --corner ss` on that copy gave 22.1 and 23.5 ns, so the row fails as intended and the run completes. In `signoff run signoff/sar10.toml --only faults -j 2` the faulted copy failed decision_time with the same 22.1 and 23.5 ns, but the clean run of the whole specification that the check also makes had not finished after 14 minutes and was stopped, so that check has no verdict yet.

## Still open

- The offset change stays unmet at tt (two of eight samples), as recorded in the note on offset drift at low common mode.
- The comparator draws 16.2 uA at tt and -40 C and 18.6 uA at 125 C, above the 12 uA that the plan's budget gives it. We spent the current on the decision time, and the specification's 40 uA for the converter still holds the whole.
- The decision testbench needs the sampling switch, so the comparator's own sign-off configuration now lists sar10_bootstrap as a cell without layout.
