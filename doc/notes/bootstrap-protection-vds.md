# Bootstrap gate discharge and node dips at the switching edges

## Design

The boost capacitor lifts the gate to about vin + 0.85 vdda, which is about 2.1 V at ff for vin = 1.0 V. The gate is discharged through a stack of three NMOS:

| Device | Drain | Gate | Source and bulk | Width |
|---|---|---|---|---|
| M7 | g | y | gd1 (own isolated p-well) | 8 um |
| M10 | gd1 | vdda | gd (own isolated p-well) | 8 um |
| M8 | gd | sampleb | vss | 2 um |

M9 holds gd at vdda while the switch tracks, so M10 is off and gd1 floats about a threshold below y. At turn-off M8 pulls gd down. M10 conducts with its source near vdda - Vth, and M7, whose gate follows g through M3, conducts as a diode. Each device then carries roughly a threshold, g - vdda, or vdda - Vth.

M5 and M6 are driven by sd, the NOR of sampleb and xdis. At the start of tracking sd rises only after xdis has turned M1 off, so M3 never charges the gate through M1. M11 (gated by g) ties p to x for the whole track phase.

## Measurement

bootstrap_stress runs the switch pair of bootstrap_sine for three track phases with one side at 0 V and the other at 1.0 V, and swaps the two ends within 1 ns of the rising sample edge at 1250 ns and 2250 ns. For every MOS and MIM capacitor of both switches it takes the highest terminal minus the lowest at each time point, so gate-source, gate-drain, drain-source and every terminal to the bulk are covered. overstress_mv is the worst span over the run minus vdda. The isolation wells are checked for forward bias instead, because they are well junctions rated far beyond vdda in reverse.

## First cut

The first cut had M7 (2 um, gate at vdda) and M8 (2 um) alone, with every NMOS bulk in the substrate.

| Corner | overstress_mv | Worst device |
|---|---|---|
| tt | 843.7 | M4, gate to bulk |
| ss | 868.2 | M4, gate to bulk |
| ff | 803.6 | M4, gate to bulk |

Leaving the bulks aside, the largest spans at ff (vdda = 1.32 V) were M7 drain to source at 1.57 V on the falling edge, M1, M5 and M6 at 1.52 to 1.53 V on the rising edge with vin = 0, and the control inverters at up to 1.38 V. The gate-to-bulk part has its own note.

- M7 drain to source. M3 stays on through the falling edge because p only rises to vdda while y is still at vin + 0.85 vdda, so M7 discharges the gate together with the top of the boost capacitor, and M8 pulls gd to vss much faster. While M7 conducts with its gate at vdda, gd cannot rise above vdda - Vth, so M7 carries at least vin + 0.85 vdda - vdda + Vth. We estimate this at 1.27 V at tt and 1.34 V at ss for vin = 1.0 V, so no sizing of M8 brings a single protection device within vdda at tt or ss.
- Bottom-plate dip. M5 pulled p down and M3 turned on within about 50 ps of the rising edge, while xdis still held M1 on. The gate charge was drawn through M1 faster than it could supply it, so x and p fell to -0.21 V at ff.
- late_n overshoot. The gate of the long pull-down MI2N on sampleb kicked late_n 55 mV above vdda when sampleb rose.

## Attempts

| Change | Result |
|---|---|
| M3 0.5 um, M8 0.5 um, single M7 | M7 1.48 V and M1 1.39 V at ff, but M3 1.38 V and M7 1.59 V at ss |
| stack with M7 on y, M8 1 um, isolated wells | M7 and M10 23 and 32 mV over vdda at ff, 28 and 87 mV over at ss |
| M8 0.5 um, M10 4 um, NOR-driven M5 and M6 | 50 to 68 mV over at the three corners, but thd_dbc fell to -72.0 dBc at tt (separate note) |
| short MI2N over a cascode with its gate at vdda | the node under the cascode floated and was kicked to 3.4 V, so the long device went below a short switch instead |
| M6 gated by sample again | p floated above vdda at the start of tracking, up to 322 mV over at ss |
| M6 1.5 um | x dip at turn-off 10 to 15 mV worse than with 0.5 um |

## Status

The stack, the isolated wells, the NOR order at track start and a 2 um M8 (see the note on the slow gate fall) give these figures:

| Corner | overstress_mv | Worst device | thd_dbc | droop_lsb | Ron over 0 to 1 V (ohm) |
|---|---|---|---|---|---|
| tt | 134.9 | M5, p to x | -89.0 | 0.0021 | 172 to 205 |
| ss | 123.5 | M5, p to x | -92.8 | 0.0017 | 208 to 266 |
| ff | 123.4 | M6, vdda to p | -80.3 | 0.36 | 186 to 222 |

The first cut read -91.9, -89.6 and -76.9 dBc and 0.0024, 0.0017 and 0.46 LSB. Ron was taken with a short transient of its own (ideal sources, switch in track, 5 mV across it), outside the signoff benches.

M7, M10 and M8 now stay within 30 mV of vdda at tt and ff. The device_stress row stays open for two remaining causes:

- x dip at turn-off. With vin = 0 the fast gate fall drags y down through M3 before p has risen, and once M4 is off the capacitor pulls x and p 0.12 to 0.14 V below vss. M5, M11 and M6 then see vdda plus the dip. A wider M6 made it worse, and gating M6 by sample again let p float above vdda at the start of tracking. Turning M3 off ahead of the discharge, or a clamp on x that acts within 100 mV of vss, is still to be tried.
- Miller kicks in the control logic. The NOR, the inverters and M8 and M9 see 20 to 56 mV over vdda when their inputs switch, partly because sample itself comes from sg13g2_buf_4 up to 67 mV above vdda at ss. These are edge kicks of a few tens of picoseconds. Keeping them below zero needs slower edges or added load on every control node.

## Second pass on the bottom-plate dip

A closer look at the turn-off with vin = 0 at tt showed three things. The fall of gd1 coupled into y through the gate of M7 and the n-well of DGD1, which sat on y. The input node itself dipped by 60 to 90 mV, because the gate charge of the switches and the displacement current of the boost capacitor are drawn through the 1 kohm source, so x followed vin below vss even with M4 fully on. And sd was still high while x dipped, which put vdda plus the dip across M5.

| Change, on top of the one before | overstress_mv at tt | Worst device |
|---|---|---|
| design of the status table above | 134.9 | M5 |
| n-well of DGD1 on g instead of y | 105.3 | M6 |
| M8 driven by dis, a NOR of sample and sd, so sd is low before the gate falls | 93.9 | M6 |
| early clamp M12 (1 um, gate dis) from x to vss | 92.6 | M6, now at the first track start |
| M4 4 um | 60.1 | M6 |

With the n-well change alone, M4 at 4 and 8 um gave 91.4 and 87.1 mV, because the falling-edge dip comes from vin. In place of the wider M4, M5 at 1 um length gave 71.7 mV. These runs used scratch copies of the subcircuit in the bench decks, run by ngspice with the corner headers of signoff sim.

The clamp costs distortion, because it draws current from vin through M4 while the gate is still high. At 1 um it took HD3 at ff from -79.0 to -67.7 dBc in the follower design of the time. At 0.3 um, with the grounded middle node and the 8 um pair, `signoff sim signoff/sar10.toml bootstrap_sine --corner tt` read -72.73 dBc, and the same design without M12 read -82.15 dBc (HD3, scratch run), so M12 is left out. That design read 58.7, 77.5 and 57.4 mV at tt, ss and ff with M12 in. Driving M8 from dis costs some distortion as well: with M12 in and M8 back on sampleb, HD3 at tt read -86.0 dBc.

## The follower on the middle node

The follower of the hold note brought a new cause. After turn-off the channel charge of both switches takes tee 0.15 V below vss until MT pulls it back, while the drain of MF sits at vdda. With the follower the bench lists MF, and the worst device moved to it (147.2 mV at tt with a 1 um M12). Three ways round it were tried:

- A cap on tee. 150 fF brought the design to 67.6 mV at tt (with a 0.3 um M12), and 54 fF to 103.6, 84.8 and 107.5 mV at tt, ss and ff, but a cap slows the settling of tee in hold and costs hold droop or distortion (hold note, attempt 8). The design uses about 37 fF.
- MF's drain fed from vdda through a diode-connected NMOS. That node floated and was pumped to 1.43 V in track (229 mV over).
- MF's drain on a delayed copy of xdis. MF then conducted from tee to its own drain in track, and the top sampled at 1.0 V read 0.869 V.

## Status of the second pass

The design has the n-well of DGD1 on g, M8 on dis, M4 at 4 um and the follower with about 37 fF on tee. Figures from `signoff sim signoff/sar10.toml BENCH --corner CORNER`:

| Corner | overstress_mv | Worst device | thd_dbc | droop_lsb | settle_error_lsb |
|---|---|---|---|---|---|
| tt | 119.6 | MF | -83.45 | 0.020 | 0.0014 |
| ss | 105.3 | M11 | -83.64 | 0.041 | 0.0012 |
| ff | 118.3 | MF | -80.86 | 0.218 | 0.029 |

Against the status table above, device stress is lower by 15, 18 and 5 mV at tt, ss and ff, while the hold droop at ff fell from 6.86 to 0.218 LSB and cdac_settle at ff from 0.17 to 0.029 LSB. MF is the worst device at tt and ff, during the dip of tee under its drain at vdda, and M11 at ss, where x still dips at the edges. Without the follower the same changes give 57 to 78 mV with M12 and 85.3 mV at tt without it (scratch run, 12 and 4 um pair), so the follower is the largest remaining cause. The next causes are the Miller kicks of the control logic, about 40 to 56 mV over vdda at tt on the NOR gates, M8 and M9 and the control inverters, partly because sample itself comes from sg13g2_buf_4 above vdda. Keeping tee above vss through turn-off without a device at vdda on it is the open step.
