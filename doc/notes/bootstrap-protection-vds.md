# Bootstrap protection device and node dips at the switching edges

## Design

The gate is discharged through M7 (gate at vdda) and M8. M9 holds the node between them (gd) at vdda while the switch tracks, so in steady tracking M7 sees only vin across it and not vin plus a threshold. Every device stays within vdda in steady track and hold at tt, ss (1.08 V, -40 C) and ff (1.32 V, 125 C).

## Transients above vdda

A transient run of one track and hold cycle with vin at 0 and 1.0 V (3.2 pF load, sample through sg13g2_buf_4) gave these peaks, each lasting under 1 ns:

| Corner | M7 Vds | Worst other device | Cause |
|---|---|---|---|
| tt | 1.62 V | 1.36 V (M1, M5, M6) | see below |
| ss | 1.64 V | 1.20 V (M1 Vgd, M8 Vds) | see below |
| ff | 1.57 V | 1.53 V (M1 Vgd, M5, M6) | see below |

- M8 pulls gd to vss faster than the gate can discharge through M7, so at the falling edge M7 briefly carries the full gate level (vin plus the boost) across its drain and source.
- When the gate first charges at the start of track, charge sharing pulls the top of the boost capacitor down, and its bottom plate (x, and p through M5) dips to about -0.2 V at ff for vin near 0 until M4 turns on.
- Inverter outputs overshoot vdda by up to 60 mV on their edges.

## Status

Not fixed in this cut. The M7 peak is the case the design review left open. Options are a slower M8 with a gd clamp near vin, or discharging the gate to x before x is released. Both change the sampling edge, so they must be rechecked with bootstrap_sine.
