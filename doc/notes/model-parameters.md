# Model parameters from block runs

The real-number model takes its parameters from block simulations that the model bench runs itself, at the corner and mismatch sample that the bench runner hands it, through its header and netlist. Each block's runs have a module of their own in `sar10_model` (`steps`, `sampled_error`, `leakage`, `kick`, `kick_pattern`, `offsets`, `decision_time` and `noise`), the deck parts they share are in `deck`, and the offset tracking is the offset bench's own (`sar10_extract.offset`), at 40 uV. `python -m sar10_model.blocks` runs them all, writes `model.params` in the run folder and prints summary figures with the seconds of each part. The model bench writes the CPU and wall seconds of each part to `seconds.txt` in its run folder. Nothing is cached between benches. Every deck runs on one ngspice thread, reads every value through a checked `meas` or a wrdata file and the strict reader of sar10_extract.ngspice, and a failed run or reading exits non-zero. The comparator and SR latch are the extracted cells, as in every other bench of the configuration. The switch and the arrays run from their netlists. Kit buffers on a vddd supply drive the sample clock, the bit inputs and clkc.

Note that a mismatch sample draws each instance in the order the deck parses it. The comparator testbenches of the offset, noise and decision-time parts are those of the comparator benches, so they draw the same comparator as those benches at the same sample. The p and n switches and arrays of the other parts are the bench's own instances, so they are one draw of the sample's statistics and not the draw that the converter bench gets.

## How each parameter is measured

| Parameter | Circuit | Method |
|---|---|---|
| step_p_i, step_n_i | both switches with the 1 kohm source at 1.0 V, both arrays, the comparator in reset with its SR latch | track 250 ns, hold, then bits 8 to 0 rise one at a time 40 ns apart on both sides, and each plate is read 2 ns before the next bit |
| ctop_p, ctop_n | the same run | a known charge, 2 uA for 10 ns (20 fC), into each held plate before bit 8, divided by the plate's rise |
| cm_k | from the figures | cm_1 is 0.5 V plus the mean c0 of the two sampled-error fits, and each later decision lowers the mean by a quarter of the sum of that bit's two steps |
| offset_k | comparator, SR latch and buffer, stiff sources through 100 ohm (the offset bench's testbench) | bisection over noiseless decisions at cm_1 to cm_6 and cm_10, each window centred on the previous measured offset, and offset_7 to offset_9 linear in common mode between cm_6 and cm_10 |
| noise_k | the noise bench's two circuits | the estimate of the noise bench at cm_1, cm_2, cm_4 and cm_10, and the others linear in common mode between them |
| decision_t0, decision_tau | the offset testbench with a 20 ns clock | five evaluations at cm_10 plus the lift of code 511's pattern at decision 10, with the offset interpolated there plus -10, +1, -1, +10 and -10 mV in turn, timed from clkc through vdd/2 to q or qb through vdd/2 (note on the lifted common mode) |
| sample_*_c0 to c3, s0 to s2 | both switches with the 1 kohm source, both arrays with every bit low | held plate 10 ns after the fall of `sample` minus the source at that fall, at 32 instants, fitted by least squares |
| leak_p_I_J, leak_n_I_J | 15 switches a side, each plate on a source at its level | mean current over the hold into the plate source, plus the comparator's input current, over ctop of that side |
| kick_bit_i_at_k, lift_bit_i_at_k, kick_n_bit_i_at_k, lift_n_bit_i_at_k, lift_at_k | comparator, SR latch and buffer on both real arrays, plates at cm_k on 1 Gohm for k of 2, 3, 4, 7 and 10, every bit at vref and then each bit i switched before decision k alone at vss, first on the p array and then on the n array | the kick as for kick_I_J and the common mode of the plates averaged over the same window, less its value 0.3 ns before clkc (the lift), each bit's change of both from its value with every bit at vref, and that lift itself (notes on the bit-pattern kick against common mode and on the lifted common mode) |
| kick_I_J | comparator, SR latch and buffer on two 3.27 pF cap_cmim plates, each on 1 Gohm to its own source | one evaluation a point, the differential plate voltage averaged from clkc through vdd/2 to the mean output through 0.1 vdd, less its value 0.3 ns before clkc |

The sampling instant of the fit is `sample` (the output of the kit buffer that drives both switches) falling through vdd/2. The slope term s0 is about -4.9 ns at tt. It is mostly the plate's lag behind the source through 1 kohm and the switch into the array, so the model must take its sampling instant at that same edge. The fit's x is the source ahead of the 1 kohm less 0.5 V. The even slope term s2 is the part of that lag that grows with x^2, and it is the only slope term that survives on a differential input besides the delay. It reads -135 to -274 ps/V^2 over the eight mismatch samples at tt, -66 to -147 ps/V^2 at ss and -559 to -852 ps/V^2 at ff (note on the even slope term).

## Choices

- Steps are read with the plates sampled at 1.0 V, so every bit can fall in turn and the plate ends near 20 mV. A plate sampled at 0.5 V is driven below vss by bit 6 (note on steps below ground).
- ctop comes from a known charge and not from a small-signal run, because a held plate has no operating point of its own. The ideal current source is a probe on the plate and carries nothing between blocks.
- The sampled-error source is a 489 kHz sine whose amplitude swells from zero to 0.49 V and back over the 11.2 us record, with a rising zero crossing at the envelope's peak. At its 32 instants the p side covers 0.01 to 0.99 V and -1.42 to +1.42 V/us, and the n side the same with the opposite sign. A sum of a slow and a fast sine left 0.12 mV of residual (note on the sampled-error residual). Each instant tracks for 250 ns, as the converter does, and holds for 100 ns. A 100 ns track missed most of the switch's third-order distortion (note on the sampled-error track time). The held value is read 10 ns after the fall, where leakage has moved the plate by less than 12 uV at ff.
- Leakage is read as the current that a source at the plate's level takes, so every grid point sits exactly on its levels and no run waits for a droop to build up. The input moves from the plate's level to its own within 10 ns of the switch opening, and the mean runs from 520 to 1250 ns. cap_cmim has no leakage path, so the arrays are left out of this run. The comparator's input current in reset comes from a DC sweep of both inputs over the leak_vtop grid, because 15 comparators in the transient tripled the run and changed no rate by more than 0.1 %. At ff and 0.25 V a free plate on its own array droops at -1183 V/s with the input at 0.25 V and -1162 V/s with it at 1.0 V, against -1194 and -1112 V/s from the sources. Most of the mean comes from the first 70 ns of the hold, where the switch's inner nodes settle after turn-off, so the window is not shortened. The run takes a 5 ns largest step, which against 2 ns moved no rate by more than 1 V/s at tt sample 1 and 1.4 V/s at ff sample 1.
- Offsets use a window of +-8 mV at cm_1 and +-0.25 mV around the previous offset after that, and stop at 40 uV. Both widths are a 31.25 uV cell times a power of two, so a window that brackets the offset ends in the cell that the earlier +-16 mV and +-1 mV windows gave, with one decision fewer at cm_1 and two fewer at each later common mode. The window's ends are decided only when every step of the bisection fell to one side, and a window that does not bracket widens four times, at most three times. Decisions 7 to 9 lie within 7 mV of cm_10, so their offsets are taken linearly in common mode between cm_6 and cm_10. Over the parameter files of tt and ff samples 1 and 2 of 94b680f that reads them within 18 uV of their own bisection, and the model gives the same sndr, sfdr, dnl and inl to the fourth decimal with them. That makes 9 decisions at cm_1 and 4 at each of the other six, 33 in all. Each decision runs to 8 ns and again to 14 and 30 ns only while the outputs are still apart by less than vdd/2. The transient runs with a 100 ps largest step in place of the offset bench's 20 ps. At tt sample 2 both give the same offsets within 31 uV (-0.359 mV at cm_1 and -0.750 mV at cm_10), and the offset bench gives -0.356 and -0.747 mV at its own common modes.
- Noise is the noise bench's estimate at cm_1, cm_2, cm_4 and cm_10, with both of its circuits kept loaded in two ngspice sessions. The other decisions are taken linearly in common mode between those. Against all ten as 94b680f measured them at tt and ff samples 1 and 2, decisions 5 to 9 read that way within 0.3 % and decision 3 within 2.0 %. The integration testbench clocks at 0.3 ns in place of 1 ns and skips the direct Newton attempt of its operating point, which left the measured noise within 0.01 %. Its transients stop at 2.3 ns once the window has closed 1 ns before the stop (at 3.3, 7.3 and 14.3 ns where it closes later, the noise bench's 3, 4, 8 and 15 ns). At tt it gives 0.1715 / 0.2768 mV at -40 C and 0.2641 / 0.3512 mV at 125 C at the noise bench's two common modes, the noise bench's own figures. At ss sample 1 the 8 ns and 15 ns stops give the same noise_1 to eight digits.
- Decision time takes the slower of the two polarities for t0 and for tau. The first evaluation only sets the SR latch against the second. The clock runs at 20 ns with 10 ns high, where a 40 ns clock with 20 ns high read t0 0.1 % and tau 0.3 % higher at tt sample 1. The transient's largest step is 50 ps, which reads t0 0.7 % and tau 1 % below a 20 ps run.
- The kick is measured at the 19 grid points with vp + vn at most 1.25 V, and the other six carry the value down the diagonal (note on the kick with both plates high). A measured point above 1.0 V that does not evaluate is filled in the same way, and one at or below 1.0 V fails the run. Every one of the 19 evaluated at tt, ss and ff. Each evaluation first runs to 3 ns, and one whose outputs have not tripped by 2.5 ns runs again to 16 ns, so that every run ends with the outputs latched. At tt and ff every trip came by 2.43 ns. The stop leaves the kicks the same to the last printed digit, because the time steps up to it are the same and the outputs have latched by then. The kick decks keep their solver settings and clock, because changing either moved the lift tables at ff (note on the bit-pattern lift and the operating point).

## Cost

The CPU seconds of each part below are those of the Python process and the ngspice runs it ended, as the model bench
writes them to `seconds.txt`. Before is 94b680f with that timer added in a scratch clone, after is 27ffcdd. Both ran
side by side, each as `signoff sim signoff/sar10.toml model --corner tt --samples 0 -j 1`, because on this shared
machine the same part of the same code took up to 37 % more CPU time in one run than in another.

| Part | Before (s) | After (s) | Change |
|---|---|---|---|
| steps and ctop | 12.8 | 14.3 | none |
| sampled error | 33.8 | 32.7 | none |
| leakage | 17.3 | 12.4 | 5 ns largest step |
| kick, 19 evaluations | 11.2 | 7.6 | runs stop at 3 ns |
| kick of the bit pattern, 47 evaluations | 62.0 | 33.3 | runs stop at 3 ns |
| offsets | 36.3 (64 decisions) | 15.5 (33 decisions) | narrower windows on the same cells, 8 ns stop, decisions 7 to 9 along common mode |
| decision time | 11.1 | 5.2 | 20 ns clock |
| noise | 33.6 | 11.0 | 4 of the 10 common modes, clock at 0.3 ns, gmin stepping, 2.3 ns stop |
| model records | 4.5 | 4.2 | none |
| whole bench (`/usr/bin/time`, user and system) | 225.4 | 139.1 | |

At ss without mismatch the same pair of runs (`--corner ss --samples 0 -j 1`, on 94b680f and on 6f61dec side by
side) took 249.3 and 176.5 s for the whole bench. There the noise windows close later, 9 of the 42 offset runs went
on to 14 ns and 3 of the 19 points of the kick on bare plates to 16 ns, and the part costs 20.8 s against 11.0 s at
tt. Without noise (noise=False, for the model-agreement bench) the set takes the noise part less. The kick of the bit
pattern is still the largest part, then the sampled error. Neither can be cut further without moving the lift
tables, which jump at ff with a microvolt of common mode, a change of the solver's start or a run that stops before
the outputs latch (note on the bit-pattern lift and the operating point). So one run at tt stays above the 100 s
that CI needs.

We also tried these and kept none of them:

| Change | What it saved | What it did |
|---|---|---|
| kick tables at cm_7 taken along common mode from cm_4 and cm_10 | 15 of 47 evaluations | INL at ff sample 1 from 0.795 to 0.752 LSB |
| bits 5 to 3 at cm_7 taken from cm_10 | 6 of 47 evaluations | INL at ff sample 1 from 0.795 to 0.752 LSB |
| 2 ns largest step in the steps run, 5 ns in the sampled-error run | 9.5 against 14.2 s and 28.3 against 42.7 s | cm_k moved by about 1 uV, INL at ff sample 1 from 0.795 to 0.734 LSB |
| gmin stepping in the kick decks | 0.52 against 0.62 s an evaluation | lift tables moved at ff |
| clock at 0.3 ns in the kick decks | not timed alone | lift tables moved at ff |
| bit-pattern runs stopped 0.3 ns after the first run's trip | not timed alone | DNL at ff sample 2 from 0.581 to 0.635 LSB |
| leakage averaged from 520 to 800 ns | not run | on the currents of tt sample 1 the mean moves by up to 3.1 times its value |

The first two rows come from the parameter files of `signoff sim signoff/sar10.toml model --corner C --samples 2` on
94b680f at tt and ff, with those entries replaced and the records run again by `sar10_model.simulate` at the sample's
seed. The seconds of the third row are single runs of those parts at tt sample 1 from a scratch script, and of the
fourth three evaluations in one session at cm_10. The figures come from working copies between 64c01b8 and 27ffcdd
run with the same command as below.

## Figures before and after

`signoff sim signoff/sar10.toml model --corner C --samples 2 -j 2` (tt) and `-j 1` (ff), on 94b680f and on 27ffcdd:

| Corner, sample | sndr_db | sfdr_db | dnl_lsb | inl_lsb |
|---|---|---|---|---|
| tt, 1 | 58.1035, 58.1035 | 67.2424, 67.2424 | 0.7186, 0.7263 | 0.5893, 0.5893 |
| tt, 2 | 58.5357, 58.5357 | 68.4114, 68.4114 | 0.6255, 0.6255 | 0.5796, 0.5796 |
| ff, 1 | 57.4804, 57.4804 | 67.6010, 67.6010 | 0.6736, 0.6736 | 0.7947, 0.7947 |
| ff, 2 | 57.7781, 57.7712 | 67.2750, 67.2640 | 0.5805, 0.5805 | 0.6120, 0.6120 |

At ss without mismatch both give sndr 59.2793 dB, sfdr 69.5480 dB, DNL 0.5117 LSB and INL 0.5120 LSB.
`signoff sim signoff/sar10.toml model_agreement --corner tt -j 1` on 27ffcdd reads max_code_diff_lsb 1 (limit 1 LSB),
as before, with the model one code off the transistors at four of the eight inputs.

Every ctop, step, sampled-error term and kick table entry is the same as before to the last printed digit. The
measured offsets are the same, offset_10 moves by half a cell (15.6 uV) because its window is now centred on
offset_6, and offset_7 to offset_9 by up to 28 uV. noise_3 reads 0.8 to 2.0 % higher, noise_5 to noise_9 move by
0.29 % or less, decision_t0 and decision_tau by 0.22 % or less, and no leakage rate by more than 1.2 V/s.

## Figures

| Figure | tt | ss | ff |
|---|---|---|---|
| ctop_p (pF) | 3.315 | 3.638 | 2.990 |
| sum of the nine steps, p (V) | 0.9760 | 0.9772 | 0.9751 |
| cm_1, cm_10 (V) | 0.4985, 0.0105 | 0.4993, 0.0107 | 0.4974, 0.0099 |
| noise, lowest and highest over the ten decisions (mV rms) | 0.204, 0.304 | 0.120, 0.240 | 0.299, 0.404 |
| decision_t0, decision_tau (ns) | 2.86, 0.240 | 3.83, 0.314 | 2.68, 0.241 |
| largest leakage (LSB/us) | 0.019 | 0.022 | 0.611 |
| largest kick (LSB) | 3.31 | 2.29 | 4.71 |
| sample_p_c0 (mV), s0 (ns) | -1.458, -4.95 | -0.674, -5.66 | -2.551, -4.50 |
| fit residual, p and n (uV rms) | 30, 37 | 36, 46 | 41, 44 |

The last two rows come from the run with 100 ns of track. With 250 ns of track the sampled-error run alone gave sample_p_c0 -1.475 mV, s0 -4.97 ns and residuals of 29 and 22 uV at tt, and -2.468 mV, -4.56 ns, 48 and 31 uV at ff. It was not run at ss.

Without mismatch every offset is within one 40 uV step of zero. With `--samples 2` the offset change over the ten decisions is 0.063 and 0.391 mV at tt and 0.047 and 0.516 mV at ss, and ctop_p and ctop_n of one sample differ by about 0.1 %. The largest leakage is at a 0.25 V plate, where the switch's middle-node follower leaves its output-side device leaking (note on the hold leakage at a 0.25 V plate). At ff it is -1194 V/s, 0.46 LSB over a 750 ns hold. The hold-droop bench holds its tops at 10 mV, 0.5 V and 1.0 V and reads 0.218 LSB, so the model sees a larger droop than that bench reports.

## What the measurement leaves out

- Steps are taken on one path, from a plate at 1.0 V down to 20 mV. The voltage dependence of the junctions on the plate makes a step taken from another level differ slightly, and the model uses one step for each bit whatever the path.
- The sampled-error form has no term in the second derivative of the input. The fit is taken at 489 kHz, so a slow ramp carries a linear error of up to about 0.1 mV at the ends.
- The comparator is left out of the sampled-error run, because it made the run 1.7 times as long. Its input capacitance is part of ctop but not of that run's plate, so the charge split at turn-off differs by its share.
- The comparator's input current is taken in reset, with both inputs at the same level, and not in evaluation.
- The kick is read on 3.27 pF plates without the switch's junctions, which the model's plates carry (ctop is 3.3 pF at tt). It acts as a voltage on the plates and is not scaled to ctop.
- Decision time comes from stiff sources at one common mode, the lifted one of decision 10.
- The bit-pattern tables are taken with both plates at cm_k. Their combination is checked at tt without mismatch (note on the bit-pattern kick against common mode) and on one mismatch sample at tt and ff (note on the n array's own bit-pattern tables).
- Noise is the .noise estimate of the noise bench, not a transient noise run.
