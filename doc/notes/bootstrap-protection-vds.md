# Bootstrap protection device and node dips at the switching edges

## Design

The gate is discharged through M7 (gate at vdda) and M8. M9 holds the node between them (gd) at vdda while the switch tracks, so in steady tracking M7 sees only vin across it and not vin plus a threshold. The boost capacitor lifts the gate to about vin + 0.85 vdda, which is 2.12 V at ff for vin = 1.0 V.

## Measurement

bootstrap_stress runs the switch pair of bootstrap_sine for three track phases with one side at 0 V and the other at 1.0 V, and swaps the two ends within 1 ns of the rising sample edge at 1250 ns and 2250 ns. For every device of both switches it takes the highest terminal minus the lowest terminal at each time point, so gate-source, gate-drain, drain-source and every terminal to the bulk are covered. overstress_mv is the worst of these over the run, minus vdda.

## Figures of the first cut

| Corner | overstress_mv | Worst device |
|---|---|---|
| tt | 843.7 | M4, gate to bulk |
| ss | 868.2 | M4, gate to bulk |
| ff | 803.6 | M4, gate to bulk |

The largest spans at ff (vdda = 1.32 V) were:

| Device | Span (V) | Terminals | When |
|---|---|---|---|
| M4, MSWA, MSWB | 2.12 | gate to bulk | the whole track phase with vin = 1.0 V |
| M7 | 1.57 | drain to source | falling sample edge |
| M1 | 1.53 | gate to drain | rising sample edge, vin = 0 |
| M6, M5 | 1.52 | drain to vdda, gate to source | rising sample edge, vin = 0 |
| CD, MI2, MI3 | 1.38 | late_n above vdda | falling sample edge |

## Causes

- Gate to bulk. The boosted gate sits 0.85 vdda above vin for the whole track phase, and M4, MSWA and MSWB have their bulks in the substrate at vss. The same node is the drain of M7, so its drain junction to the bulk sees the full level as well. This is a steady state and not an edge, so no edge ordering removes it.
- M7 drain to source. M3 stays on through the falling edge because p only rises to vdda while y is still at vin + 0.85 vdda, so M7 has to discharge the gate together with the top of the boost capacitor. M8 pulls gd to vss much faster than that. While M7 conducts, gd cannot rise above vdda minus its threshold, so M7 carries at least vin + 0.85 vdda - vdda + Vth. For vin = 1.0 V we estimate this at about 1.27 V at tt and 1.34 V at ss, so slowing gd cannot bring M7 within vdda at tt or ss while its gate is at vdda.
- Bottom-plate dip. M5 pulls p down and M3 turns on within about 50 ps of the rising edge, while xdis still holds M1 on. The gate charge is drawn through M1 faster than it can supply it, so x and p fall to -0.21 V at ff.
- late_n overshoot. When sampleb rises, late_n goes 55 mV above vdda before the weak MI2N pulls it down. The likely source is the channel charge of MI2P and the gate coupling of MI2N, which was not separated by a run.

## Attempt

| Change | M7 | M1 | M5, M6 | M3 |
|---|---|---|---|---|
| first cut, ff | 1.57 | 1.53 | 1.52 | 1.36 |
| M3 0.5 um, M8 0.5 um, ff | 1.48 | 1.39 | 1.39 | 1.36 |
| M3 0.5 um, M8 0.5 um, ss | 1.59 | 1.13 | 1.23 | 1.38 |

The smaller M3 slowed the gate's rise and cut the bottom-plate dip, and the weaker M8 lowered the M7 peak at ff. At ss the gate then fell ahead of y, so M3 itself carried 1.38 V, and M7 still reached 1.59 V. The schematic was returned to the first cut, and bootstrap_sine was not run on the attempt.

## Status

Not fixed. The row device_stress stays open. We see two changes that would remove the causes rather than move them:

- Place M4, MSWA and MSWB in an isolated p-well (the kit's isolbox) with the bulks tied to x and to tee, and M7 in its own well tied to gd. Gate to bulk then becomes gate to source. This changes the bulk connections of the switch and its body effect, so it is an architecture change and needs the same review as the plan.
- Take the gate down to x before the discharge path to vss takes over, with a device whose gate is driven from the floating x to y supply, so that M7 only ever sees the gate below vin. Then pull x to vss after the gate has fallen.

The rising-edge dip can be handled separately, by turning M1 off before M3 turns on (drive M1 from a signal that falls ahead of p) rather than by making M3 weak.
