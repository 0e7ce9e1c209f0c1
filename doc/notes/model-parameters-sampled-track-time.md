# Model parameters: the sampled-error run tracked for 100 ns

## What we saw

With the even slope term in place we compared the fit with the switch's own bench. `bootstrap_sine` holds the fit's
circuit (both switches through 1 kohm onto the arrays with every bit low) and reads 64 held values of a -1 dBFS sine
at 484.4 kHz. `signoff sim signoff/sar10.toml bootstrap_sine --corner tt,ff -j 2` gave hd3_dbc -83.54 at tt and
-81.19 at ff. The fit, evaluated at the same 64 instants of the same sine, gave -94.2 dBc at tt and -84.4 dBc at ff.

We split each third harmonic into the part in phase with `sin 3 phase`, which a static curve gives, and the part in
quadrature, which the slope terms give (units of 1e-6 of the fundamental):

| Source | tt, in phase | tt, quadrature | ff, in phase | ff, quadrature |
|---|---|---|---|---|
| `bootstrap_sine`, read 100 ns into the hold | -62.5 | -22.9 | +1.8 | -87.2 |
| the same deck, read 10 ns into the hold | -46.7 | -23.1 | +15.8 | -89.1 |
| fit, 28 instants, 100 ns track | -5.5 | -18.6 | +41.0 | -43.8 |
| fit, 32 instants, 250 ns track | -33.8 | -34.9 | +30.3 | -96.5 |

The same deck with a 0.25 ns largest step read -61.2 and -25.4 at tt, so the bench's figure is not a numerical
floor. The 10 ns reading is the one to compare, because the fit reads its plates 10 ns after the fall and the model
adds the droop over the hold from the leakage table.

## Cause

The sampled-error run had a 200 ns period with 100 ns of track, and the converter and the switch bench track for
250 ns. The first fit missed most of the static third-order curve at tt and half of the slope term at ff. Copies of
the run at ff read s2 = -312 and -289 ps/V^2 (p, n) with 100 ns of track, -603 and -668 ps/V^2 with 250 ns of track
and 100 ns of hold, and -717 and -651 ps/V^2 with 250 ns of track and 750 ns of hold. The track time sets the
difference, and the hold time does not. We did not trace which node of the switch is still settling after 100 ns.
The plate's own time constant is 4.9 ns.

## Fix

The run now tracks for 250 ns and holds for 100 ns, 32 instants 350 ns apart (11.2 us). The sampled-error part took
38.1 s at tt and 36.7 s at ff without mismatch, against 31.5 and 30.1 s before. The model's third harmonic of the
switch now comes within 0.6 dB of the 10 ns reading at tt (-86.3 against -85.7 dBc) and 1.0 dB at ff (-79.9 against
-80.9 dBc). What remains is the split at tt, where the fit's quadrature part is 50 % above the bench's and its
in-phase part 28 % below.

These figures come from `blocks.measure_sampled_error` run alone from a scratch script on the netlists that the bench
runner wrote for a model run, with the kit's nominal tt and ff sections (ff at 1.32 V, 125 C, bcs resistors and
capacitors), and from copies of the `bootstrap_sine` deck that the bench runner wrote.
