# Model parameters: even slope term of the sampled error

## What we changed

The sampled-error fit of each switch was `c(x) + (s0 + s1 x) slope`. On a differential input `x` and `slope` change
sign between the sides, so the `s1 x slope` term is the same on both plates and cancels, and `s0` is a pure delay.
The model could not show third-order dynamic distortion of the switch at all (design review, "Review of the model
change", case W4).

The fit now carries an even slope term:

`error = c0 + c1 x + c2 x^2 + c3 x^3 + (s0 + s1 x + s2 x^2) slope`, with `x = vin - 0.5 V`

In the block run `vin` is the source ahead of the 1 kohm at the fall of `sample` through vdd/2, and `slope` is that
source's slope at the same instant. In the model `vin` is the side's input at the sampling instant. A time constant
that grows as `x^2` gives each side `s2 x^2 slope`, which does not cancel. On a sine of `A` a side (`2 A` peak
differential) at angular frequency `w` the difference carries `2 s2 a^2 a'`, whose third harmonic is `s2 A^2 w / 4`
of the fundamental, in quadrature with the one of a static cubic. At -1 dBFS and 489 kHz, 100 ps/V^2 is -96 dBc.

The parameter file gains `sample_p_s2` and `sample_n_s2`, each right after its side's `s1`, so it holds 145 names.
While checking the term against the switch's own bench we found that the run's 100 ns track was too short, and it
now tracks for 250 ns (note on the sampled-error track time).

## Does the run resolve s2

The run has 32 instants 350 ns apart. Its residual is 22 to 48 uV rms without mismatch, and much of it is not noise.
A first-order lag of 4.9 ns on the same source and instants, integrated exactly, leaves 13 uV, which is the source's
second derivative that the form has no term for. The standard error of s2 that a white residual would give (140 to
300 ps/V^2) therefore overstates the scatter. We checked the resolution in these ways:

- On the synthetic lag the fit returns s2 within 1.5 % of minus the curvature of the time constant (+-0.8 ns/V^2),
  and 5 ps/V^2 for a constant time constant. This is now a pytest case, with a bound of 10 %.
- Two instant sets with the same 250 ns track, 28 instants and 32, gave s2 = -186 and -256 ps/V^2 (p), -266 and
  -185 ps/V^2 (n) at tt, and -603 and -732 ps/V^2 (p), -668 and -560 ps/V^2 (n) at ff, without mismatch.
- The trapezoidal rule against gear on one sample moved s2 by 15 and 26 ps/V^2 (note on the sampled-error time
  step).

The sum of the two sides, which is what reaches the differential input, moved by 11 ps/V^2 at tt and 21 ps/V^2 at
ff between the two instant sets, 2 % of its value at ff. More instants would take about 1 s each, and the run
already takes about 7 s more than before, so we kept 32.

## Figures

`signoff sim signoff/sar10.toml model --corner C --samples 8 -j 1` after the change, against the CI run of 8bb5a33:

| Corner | sndr_db, worst | sfdr_db, worst | dnl_lsb, worst | inl_lsb, worst |
|---|---|---|---|---|
| tt, before | 58.49 | 68.2 | 0.91 | 0.88 |
| tt, now | 58.54 | 68.62 | 0.907 | 0.892 |
| ss, before | 58.47 | 67.2 | 1.04 | 0.66 |
| ss, now | 58.50 | 67.65 | 1.044 | 0.670 |
| ff, before | 57.11 | 66.9 | 0.99 | 1.04 |
| ff, now | 57.12 | 66.59 | 0.992 | 1.052 |

Over the eight samples s2 reads -212 to -274 ps/V^2 (p) and -135 to -197 ps/V^2 (n) at tt, -73 to -147 ps/V^2 (p)
and -66 to -110 ps/V^2 (n) at ss, and -668 to -852 ps/V^2 (p) and -559 to -667 ps/V^2 (n) at ff. At tt and ff the
p side reads more negative than the n side in every sample, so that difference is part of the fit on the two
mirrored instant sets and not mismatch.

`signoff sim signoff/sar10.toml model_agreement --corner tt -j 1` after the change read a largest code difference of
1 LSB (578 on transistors against 579 on the model at 0.13 V), as before. It was not run at ss or ff.

We ran the sine record again on each sample's parameter file, as written and with s2 set to zero, with noise off and
with the sample's own noise seed:

| Corner | HD3 with s2, noise off (dBc) | HD3 without s2, noise off (dBc) | Largest SFDR change |
|---|---|---|---|
| tt | -86.7 to -94.0 | -101.3 to -141.8 | 0.4 dB |
| ff | -78.5 to -81.1 | -94.1 to -145.3 | 2.1 dB |

HD3 here is the part of the third harmonic in quadrature with `sin 3 phase`, which the slope terms give, the same
reading as the pytest case on a known s2. The largest SFDR change at ff is on sample 5, whose SFDR is 73.8 dB with s2 and 75.9 dB
without. The worst ff sample (sample 1) reads 66.59 dB with s2 and 66.88 dB without, so the SFDR row stays set by
other spurs.

## Transistor sine record

The datasheet gives only the SNDR of the short transistor sine record (59.08 dB at tt without mismatch), and no
SFDR, HD3 or codes of it are kept in the repository, so its third harmonic could not be compared without running it
again (about 80 minutes), which we did not do. A 64-conversion record could not show it anyway. An ideal 10-bit
quantiser on the same 31 cycles in 64 points gives an SFDR of 65 to 71 dB, depending on the sine's phase (four
phases computed), so its quantisation spurs hide any harmonic below about -70 dBc, and the switch's HD3 is -80 to
-86 dBc. Its SNDR lies within the model's 58.54 to 59.50 dB over the eight tt samples. The comparison that can
resolve the switch's third harmonic is the one against `bootstrap_sine`, in the note on the sampled-error track
time.

## Case files

`model_ideal.params` takes s2 = 0 on both sides, and `model_example.params` a made-up 20 ps/V^2 on each.
`model_parameters_whole.txt` was then the parameter file of the ff run at sample 1 after the change, as written by the
model bench, because the new track time changes every sampled-error term and with them cm_1 to cm_10.
