# Model: the n array's own bit-pattern tables

## What we saw

The bit-pattern tables were measured with each bit of the p array alone at vss, and the model took a bit of the n
array as the same bit of the p array with the plates exchanged. Without mismatch that holds within 2 uV. On the draw
of sample 4 it does not (note on the bit-pattern kick against common mode, check with mismatch). The patterns of
codes 511 and 512 at cm_10 kick +0.674 and -1.067 mV on the real arrays at tt, where the mirror gave +-0.968 mV, and
+0.688 and -1.216 mV at ff, where it gave +-0.885 mV. Every pattern with its larger bits on the n array was
over-read by 0.2 to 0.5 mV.

## Cause

The n array's bits are most likely answered by their own drivers and by the comparator's other half, whose mismatch
the p array's runs do not see. Over the 8 samples of the runs below, the kick of bit 8 of the n array at cm_10 is 0.81 to 1.05
times the mirror of the p array's at ff and 0.88 to 1.02 times at tt (0.953 at tt sample 4, 0.929 at ff sample 4).

## Fix

The deck of the block runs now gives every bit of both arrays its own source (`vbpI`, `vbnI`), and the same session
measures each bit of the n array alone at vss after the p array's, at the same decision common modes and for the
same bits. The parameter file carries them as `kick_n_bit_i_at_k` and `lift_n_bit_i_at_k`, placed after
`lift_bit_i_at_k` (223 names against 181). `pattern_kick` and the model take each switched bit's change of each
plate from the tables of the array it sits on, with no mirror.

The case files were extended, not regenerated. `model_ideal.params` and `model_example.params` take zeros for the
new names, as for the p array. `model_parameters_whole.txt` is the parameter file of the ff run at sample 1 of the
merged model (the n array's tables, the even slope term and the 250 ns track), as written by the model bench in
`signoff sim signoff/sar10.toml model --corner ff`. Before that it took the mirror of its p array's entries, and on
that file the new model gave the same figures as the mirror model to the last printed digit (SNDR 57.328 dB, SFDR
66.517 dB, DNL 0.658 LSB, INL 0.784 LSB, `python3 -m sar10_model.simulate`, noise on, seed 1).

## Check with mismatch

The patterns of the note on the bit-pattern kick against common mode, measured there on the real arrays of sample 4,
are compared with the model's combination of the new tables, taken from the parameter files of sample 4 of
`signoff sim signoff/sar10.toml model --corner C --samples 8`. The patterns with every bit on the p array give the
earlier model's figures to the last digit, so the draw is the same. The patterns were not measured again.
Differential kick in mV:

| Pattern | tt measured | tt model | tt mirror | ff measured | ff model | ff mirror |
|---|---|---|---|---|---|---|
| n: 8, p: 7 to 0, cm_10 (code 511) | +0.674 | +0.707 | +0.968 | +0.688 | +0.654 | +0.885 |
| p: 8, n: 7 to 0, cm_10 (code 512) | -1.067 | -1.089 | -0.968 | -1.216 | -1.152 | -0.885 |
| n: 8 and 7, p: 6 to 0, cm_10 | +4.469 | +4.473 | +4.742 | +3.353 | +3.389 | +3.855 |
| n: 8, 6 to 0, p: 7, cm_10 | +4.284 | +4.310 | +4.573 | +3.047 | +3.192 | +3.472 |
| p: 8 and 7, cm_10 | -7.266 | -7.174 | -7.174 | -5.257 | -5.237 | -5.237 |
| p: all nine, cm_10 | -8.626 | -8.517 | -8.517 | -6.227 | -6.482 | -6.482 |
| p: 8, 7, 6, 1, n: 5 to 2, 0, cm_10 | -6.720 | -6.669 | -6.611 | -5.019 | -5.159 | -5.074 |
| n: 8 and 7, cm_3 | +6.435 | +6.373 | +6.628 | +4.603 | +4.631 | +5.035 |

The patterns of codes 511 and 512 now agree within 0.033 mV at tt and 0.064 mV at ff. The largest error left is
0.26 mV at ff with all nine bits on the p array, which is the reciprocal's own error and does not involve the n
array.

## Effect

`signoff sim signoff/sar10.toml model --corner C --samples 8` at tt and ff, outside CI, side by side with `-j 1`
each:

| Corner | sndr_db, worst | dnl_lsb, worst | inl_lsb, worst | sfdr_db, worst | Samples outside the DNL limit |
|---|---|---|---|---|---|
| tt | 57.56 (57.60) | 1.013 (1.128) | 0.782 (0.805) | 66.0 (65.5) | 4 of 8 |
| ff | 57.19 (56.95) | 0.922 (0.961) | 0.804 (0.928) | 66.3 (66.1) | 1 of 8 |

The figures in parentheses are those with the mirror (note on the model's DNL and the offset change). The worst
sample is still sample 4 at both corners. At tt its code 511 falls from 1.128 to 1.012 LSB and code 512 reads
-0.443 LSB (-0.489 before). At ff code 512 reads -0.922 LSB (-0.961 before), with codes 256 and 768 next at -0.845
and -0.814 LSB. ss was not run.

## Cost

The kick of the bit pattern now takes 47 evaluations on the arrays, 21 more than before. In these runs the part took
51 to 73 s a sample, 61 s at the median, against about 31 s before, so about 30 s more, where 20 s was the aim. The
kick on bare plates took 12 s in the same runs against 10.9 s in the note on the model parameters, so the load was
about the same.

Every bit is measured only where it is already switched, as on the p array, because no conversion reaches a decision
with a later bit at vss. Dropping the n array's column at decision 7 as well would save 6 evaluations (about 8 s).
Between cm_4 and cm_10 the kick terms are close to linear in common mode. Over the 16 parameter files of these runs,
cm_7 is read from its neighbours within 46 uV on both arrays for bits 8 to 6, and bits 5 to 3 hold their cm_10 value
within the same. The lift terms scatter by up to 0.6 mV between neighbouring points, and their effect on the
differential kick through the reciprocal was not checked. That trim was not
made, because it changes the format again and was not run through the model bench.
