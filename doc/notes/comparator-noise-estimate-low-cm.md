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

## Fourth pass: the estimate follows the integrator

The held-output point had a fault of method. The hold devices set dp and dn where the input pair sits 0.1 V from its source, so the pair gave little gain, the latch noise dominated and the integration capacitance entered only through T_int. Four times the capacitance with four times the tail then raised the figure, where an integrator's noise must fall.

The bench now works from the transient.

- A noiseless transient with both inputs at the common mode gives the integration window T (clkc at vdd/2 to the mean output at 0.1 vdd) and the levels of dp, dn, outp and outn. A second one with 1 mV in gives the gain A(t) of dp - dn.
- At four instants spread evenly over the window, `.noise` runs with the clock in evaluation and those four nodes held at their transient levels, each through a 1 H inductor to a source. The inductor fixes the operating point and leaves every node on its own capacitance over the band, so the input-referred density is the one the integrating nodes see. The bench's own hold devices are gone.
- Each density is integrated from 1 kHz to 1/(2T). An instant's noise charge goes in with the square of the gain rate dA/dt that the transient shows there, and the sum is referred through the gain at the end of the window. For a constant rate this returns the band figure unchanged. Where the pair leaves saturation and dp - dn collapses before the latch takes over, the end gain is lower than the gain that was built, and the estimate rises with it.

It is still a `.noise` estimate and says so in its printed note, at 0.5 V and at the last decision's common mode (10.8 mV), at both temperature ends.

### Check against the integrator

We ran the second-pass sizing built from unit instances, and the same with four times the integration capacitance and four times the tail (tt, 125 C, `python3 -m sar10_extract.noise` on a netlist from `xschem/gen_comparator.py --spice`). C is the capacitance of each integration node with junctions and wire, and A the gain at the end of the window.

| Sizing | Common mode | T (ns) | A | C (fF) | Bench (mV rms) | sqrt(4kT gamma/(C A)), gamma 2/3 (mV rms) |
|---|---|---|---|---|---|---|
| second pass | 0.5 V | 1.84 | 3.88 | 16 | 0.55 | 0.49 |
| second pass | 10.8 mV | 1.31 | 1.44 (peak 3.12) | 16 | 1.94 | 0.80 |
| 4 x C, 4 x tail | 0.5 V | 1.39 | 3.42 | 48 | 0.37 | 0.30 |
| 4 x C, 4 x tail | 10.8 mV | 0.76 | 1.83 (peak 2.03) | 48 | 0.58 | 0.41 |

The estimate now falls with the capacitance, by 1.5 times at 0.5 V and 3.4 times at 10.8 mV. Where the pair stays saturated it lies 10 to 25 % above the arithmetic, which leaves out flicker noise and the latch devices. At 10.8 mV it lies further above, because the arithmetic takes the end gain alone while the bench also counts the noise put in while the gain was being built and then lost. The second-pass netlist as landed reads 0.67 and 2.54 mV at tt and 125 C on the new bench, against 0.59 and 1.32 mV on the held-output point.

### Third unit-device pass (the schematic)

`signoff sim -j 1 signoff/sar10.toml comparator_noise --corner CORNER`, in mV rms, with the gain at the end of the window:

| Corner | Temperature | 0.5 V | A | 10.8 mV | A |
|---|---|---|---|---|---|
| tt | -40 C | 0.19 | 4.05 | 0.27 | 1.89 |
| tt | 125 C | 0.30 | 2.73 | 0.41 | 1.49 |
| ss | -40 C | 0.15 | 6.48 | 0.24 | 2.41 |
| ss | 125 C | 0.25 | 3.54 | 0.35 | 1.81 |
| ff | -40 C | 0.23 | 2.99 | 0.31 | 1.55 |
| ff | 125 C | 0.36 | 2.21 | 0.48 | 1.24 |

The specification's 0.5 mV is met at every corner, with 0.48 mV at ff and 125 C. The 0.35 mV design target is missed at tt and ff at 125 C, both at the last decision's common mode, where the gain at the end of integration is lowest.
