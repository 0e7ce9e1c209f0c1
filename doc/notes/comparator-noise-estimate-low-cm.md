# Comparator .noise estimate at the last decision's common mode

## What we saw

The first noise bench took the operating point with the clock held in evaluation and read 0.93 mV rms at 0.5 V and 6.0 mV rms at 10.8 mV (tt, -40 C), against the specification's 0.5 mV.

## Cause

With the clock held high and nothing else fixed, the operating point is the balanced regeneration point. Both outputs sit at mid-supply, dp and dn have charged up to the tail node, and the input pair is in triode, most of all at low common mode. That point lies after integration has ended, so the estimate was wrong in method and not only in design.

## Fix

The bench now holds both outputs low through a kit NMOS each (2u/0.13u, gate at vdda), with the clock in evaluation and both inputs at the common mode. dp and dn then settle where the latch PMOS start to conduct, which is the end of integration. The input-referred spectrum (output v(dp, dn), input at the p-side source, the n side quiet) is integrated from 1 kHz up to 1/(2 T_int). T_int is taken from a transient at the same common mode, from clkc rising through vdd/2 to the mean output reaching 0.1 vdd. The bench prints both common modes, the integration-node level and the worse noise as noise_mv, and labels the figure an estimate.

## Result

With the second-pass sizing (latch NMOS 2u/1u), in mV rms:

| Corner | Temperature | 0.5 V | 10.8 mV | T_int at 0.5 V, 10.8 mV (ns) | dp, dn at 10.8 mV (V) |
|---|---|---|---|---|---|
| tt | -40 C | 0.39 | 0.94 | 1.47, 0.91 | 0.66 |
| tt | 125 C | 0.59 | 1.32 | 1.52, 1.11 | 0.60 |
| ss | -40 C | 0.33 | 0.84 | 3.49, 1.35 | 0.65 |
| ss | 125 C | 0.54 | 1.21 | 2.74, 1.57 | 0.59 |
| ff | -40 C | 0.43 | 1.04 | 0.87, 0.67 | 0.67 |
| ff | 125 C | 0.63 | 1.41 | 1.00, 0.84 | 0.61 |

A hand check at tt, 0.5 V and -40 C gives 0.19 mV, from 2 x 4kT(2/3)/gm with gm about 150 uS (12 uA a side, gm/I of 12.6 per volt from a DC sweep of the pair) over 1/(2 T_int). The bench reads 0.39 mV, a factor of two above the hand check. The difference is the latch PMOS noise, flicker noise in the band and the gain lost as the pair nears its saturation limit.

The limit is still missed at low common mode at every corner. At 10.8 mV, dp and dn rest at 0.59 to 0.67 V at the hold point, above the pair's saturation ceiling (about 0.47 V at tt), so the pair gives little gain there. This is the same loss of integration gain that moves the offset (see the note on offset drift at low common mode), and it needs the same design change.

## Third pass

None of the third-pass sizings raised the pair's saturation limit at low common mode (see the note on offset drift at low common mode), so the second-pass sizing stays and the bench gives the same figures as the table above, within 0.01 mV. The worst is 1.41 mV at ff and 125 C, and every corner misses 0.5 mV at 10.8 mV. At 0.5 V the estimate stays at 0.33 to 0.63 mV.
