# Offset bench cost with a tracking window

The offset bench still bisects a DC input over noiseless decisions at each common mode (0.05 V, 0.5 V and the ten decisions' common modes). It used to bisect every common mode from ±20 mV in 12 steps, with both ends decided first, so each common mode cost 14 decisions and 11 common modes cost 154. Each decision ran to 14 ns with no largest step given, so `tran 20p` limited the step to 20 ps over the whole run, including the flat reset phase and the settled outputs after the decision.

## Method

- The common modes are taken from 0.5 V down. The first is bisected in a ±16 mV window to 20 uV (11 decisions).
- Every later window is ±0.5 mV around the offset of the common mode above it, bisected to 20 uV (6 decisions). The ends are decided only when every step fell to one side, and a window that does not bracket the offset widens by four, at most three times, before the run fails.
- The largest step is 100 ps. Step size during integration and regeneration is still set by the truncation error.
- The 14 ns stop and the retry to 30 ns are unchanged.

The tracking function is the one the model's block runs use, and its tests (known offsets of both signs, inside and outside the window, a swapped sign and an offset out of reach) now sit with the offset tests.

## Cost and figures

Both runs used `/usr/bin/time signoff sim signoff/sar10.toml comparator_offset --corner C --samples 2 -j 1`, before on 94b680f and after on eb24a71. The CPU time includes the extraction of both cells.

| Corner | Sample | offset_change_mv before | after | offset_change_all_mv before | after |
|---|---|---|---|---|---|
| tt | 1 | 0.0684 | 0.0625 | 0.0684 | 0.0625 |
| tt | 2 | 0.3320 | 0.3281 | 0.3906 | 0.3906 |
| ff | 1 | 0.2637 | 0.2500 | 0.3223 | 0.3125 |
| ff | 2 | 0.6641 | 0.6719 | 0.7812 | 0.7813 |

| Corner | Decisions per sample, before | after | CPU for two samples, before (s) | after (s) |
|---|---|---|---|---|
| tt | 154 | 71 | 437.6 | 74.8 |
| ff | 154 | 71 | 407.9 | 64.3 |

No window had to widen and no decision needed the long stop in these runs. One run without mismatch (`--samples 0`, tt, on 7946ca1) took 40.4 CPU seconds and read offset_change_mv 0.0156.

## Why the resolution serves

The limits are 1.0 mV over 0.05 to 0.5 V and 0.5 mV over the ten decisions, and the figures with mismatch read 0.06 to 0.8 mV here. Each offset now lies within 7.8 uV of the input at which the decision turns (4.9 uV before), so a change between two common modes is known to about 16 uV, which is about 3 % of the tighter limit. The largest move of either figure between the two runs was 0.014 mV (ff, sample 1).

A largest step of 200 ps was tried on the tt sample 2 netlist outside the bench runner. It saved another 15 % of the time but moved offset_change_mv by 0.020 mV, so we kept 100 ps.
