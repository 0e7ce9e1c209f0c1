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
of the fundamental. At -1 dBFS and 489 kHz, 100 ps/V^2 is -96 dBc.

The parameter file gains `sample_p_s2` and `sample_n_s2`, each right after its side's `s1`, so it holds 145 names.

## Does the run resolve s2

The sampled-error run was kept at 28 instants. With seven coefficients the fit's residual stays at 30 to 37 uV rms
at tt, as it was with six. That residual is not noise. A first-order lag of 4.9 ns on the same source and instants,
integrated exactly, leaves 28 uV, which is the source's second derivative that the form has no term for. The
standard error of s2 that a white residual would give (120 to 190 ps/V^2) therefore overstates the scatter.

We checked the resolution three ways:

- On the synthetic lag the fit returns s2 within 2 % of minus the curvature of the time constant (+-0.8 ns/V^2), and
  -17 ps/V^2 for a constant time constant. This is now a pytest case.
- The sampled-error run alone, with 28 and with 36 instants at tt without mismatch, gave s2 = -118 and -153 ps/V^2 on
  the p side and -125 and -133 ps/V^2 on the n side. The difference of at most 35 ps/V^2 is an HD3 near -107 dBc.
- Over the eight mismatch samples the model bench reads s2 from -96 to -125 ps/V^2 (p) and -112 to -155 ps/V^2 (n)
  at tt, and from -283 to -411 ps/V^2 (p) and -254 to -340 ps/V^2 (n) at ff.

A 36-instant run takes 40 s against 31 s, and it would not change any figure of the model, so it was not adopted.
The two single-part runs used `blocks.measure_sampled_error` from a scratch script on the netlists that the bench
runner wrote for a model run, with the kit's nominal tt and ff sections (ff at 1.32 V, 125 C, bcs resistors and
capacitors). At ff the same run gave -312 ps/V^2 (p) and -289 ps/V^2 (n).

## Figures

`signoff sim signoff/sar10.toml model --corner C --samples 8 -j 2` after the change, against the CI run of 8bb5a33:

| Corner | sndr_db, worst | sfdr_db, worst | dnl_lsb, worst | inl_lsb, worst |
|---|---|---|---|---|
| tt, before | 58.49 | 68.2 | 0.91 | 0.88 |
| tt, with s2 | 58.50 | 68.15 | 0.907 | 0.880 |
| ff, before | 57.11 | 66.9 | 0.99 | 1.04 |
| ff, with s2 | 57.09 | 66.72 | 0.992 | 1.044 |

The term hardly moves the worst figures. We ran the sine record again on each sample's parameter file, as written
and with s2 set to zero, with the sample's own noise seed and with noise off:

| Corner | HD3 with s2, noise off (dBc) | HD3 without s2, noise off (dBc) | Largest SFDR change |
|---|---|---|---|
| tt | -93.2 to -98.5 | -99.5 to -119.5 | 0.5 dB |
| ff | -85.5 to -89.3 | -96.8 to -110.0 | 0.9 dB |

HD3 is the in-phase part of the third harmonic against the cube of the fundamental's phase, the same reading as the
pytest case on a known s2. The worst ff sample (sample 1) reads 66.72 dB of SFDR with s2 and 66.93 dB without, so
the largest spur is not the third harmonic, and the SFDR row stays set by other spurs.

## Case files

`model_ideal.params` takes s2 = 0 on both sides and `model_example.params` a made-up 20 ps/V^2 on each.
`model_parameters_whole.txt` came from the ff run at sample 1, so it takes that sample's s2 from the run after the
change (-312.6 ps/V^2 p, -314.4 ps/V^2 n). Its other sampled-error terms are still those of the six-term fit, which
differ from the seven-term fit by less than 1 uV in c0.
