# Model DNL and INL miss with the comparator's offset change

## What we saw

The model bench at each corner with its 8 fixed-seed mismatch samples (`signoff sim signoff/sar10.toml model
--corner C`, outside CI) gave:

| Corner | sndr_db, worst | dnl_lsb, worst | inl_lsb, worst | Samples outside the DNL limit |
|---|---|---|---|---|
| tt | 59.32 | 0.945 | 0.898 | 1 of 8 |
| ss | 59.78 | 0.821 | 0.659 | 1 of 8 |
| ff | 57.78 | 1.000 | 1.040 | 3 of 8 |

The worst sample is sample 4 at every corner. At tt its comparator offset is -0.17 mV at decision 1 and -1.84 mV at
decision 10, so the two edges of codes 511 and 512 sit 1.67 mV (0.86 LSB) apart before the capacitor error.

## Cause

This is the case of design review R2. Codes 511 and 512 have one edge set by decision 1 and the other by decision 10,
so their DNL is the offset difference between those decisions plus the MSB's capacitor error. The comparator's
offset change over the ten decision common modes is 1.67 / 1.32 / 2.01 mV at tt / ss / ff (row offset_all_decisions,
0.5 mV design target), after three recorded passes on the unit-device comparator (notes on offset drift at low
common mode and on offset contributors). The INL miss at ff comes from the same step at mid-scale, with the
capacitor error on top.

## Fix

None in the model, which carries the measured offsets as they are. The rows stay open with these figures until the
comparator's offset change is brought within its design target (design review D1).

## With the bit-pattern tables in common mode and the lifted common mode

The model now takes the kick of the bit pattern at five decision common modes, combines the bits of one array in
the reciprocal of its plate's rise, and looks up offset and noise at the lifted common mode (notes on the bit-pattern
kick against common mode and on the lifted common mode). The same runs (`signoff sim signoff/sar10.toml model
--corner C --samples 8`, outside CI, `-j 2` at tt and `-j 1` at ss and ff) gave:

| Corner | sndr_db, worst | dnl_lsb, worst | inl_lsb, worst | sfdr_db, worst | Samples outside the DNL limit |
|---|---|---|---|---|---|
| tt | 57.60 | 1.128 | 0.805 | 65.5 | 4 of 8 |
| ss | 57.87 | 1.148 | 0.745 | 65.0 | 4 of 8 |
| ff | 56.95 | 0.961 | 0.928 | 66.1 | 1 of 8 |

To separate the change of model from the block runs, each sample's parameter file was also run on the model of the
previous commit, with `kick_bit_i` taken from the cm_10 column and the new names left out. That reproduces the
earlier figures exactly (worst DNL 0.907 / 1.037 / 0.992 LSB, INL 0.880 / 0.658 / 1.044 LSB, SNDR 58.49 / 58.47 /
57.11 dB at tt / ss / ff), so the change comes from the model alone. With every offset set to offset_1, worst DNL
reads 0.459 / 0.557 / 0.713 LSB before and 0.763 / 0.721 / 0.712 LSB after.

The worst codes are still 511 and 512. Their edges at decision 10 have bit 8 alone on one array and bits 7 to 0 on
the other, whose kick the earlier sum put at +0.35 mV in tt sample 4 and the reciprocal puts at +0.97 mV, so both
codes grow wider by about 0.3 LSB (+0.865 mV at tt without mismatch on the real arrays, note on the bit-pattern kick
against common mode). The lift takes about 10 % off the offset step. Where the worst code of the pair is wide, the
kick makes it wider, as in tt sample 4 (code 511 from 0.907 to 1.128 LSB, code 512 from -0.853 to -0.489 LSB).
Where it is narrow, the kick helps, as in ff sample 4 (code 512 from -0.992 to -0.961 LSB). INL now meets its limit
at every corner (ff sample 4 from 1.044 to 0.928 LSB).

The rows stay open. The comparator's offset change is still the largest part of the step at codes 511 and 512, and
the kick of the bit pattern is now a second part of the same size at tt and ss.

## With the n array's own bit-pattern tables

The n array's bits now have tables of their own in place of the mirror of the p array's (note on the n array's own
bit-pattern tables). The same runs at tt and ff (`signoff sim signoff/sar10.toml model --corner C --samples 8`,
outside CI, `-j 1` each, side by side) gave worst SNDR 57.56 / 57.19 dB, DNL 1.013 / 0.922 LSB, INL 0.782 /
0.804 LSB and SFDR 66.0 / 66.3 dB at tt / ff, with 4 and 1 of 8 samples outside the DNL limit. The worst DNL is
still sample 4, at code 511 at tt and code 512 at ff. ss was not run.

## With the merged model in CI

The CI run of e3ac1ef, with the n array's own tables, the even slope term and the 250 ns track, gave worst DNL
1.005 / 0.962 / 0.915 LSB at tt / ss / ff (7 of 24 runs outside), worst INL 0.797 / 0.665 / 0.808 LSB, and worst
SNDR 57.67 / 58.01 / 57.25 dB. INL meets its limit at every corner, so the planted DAC fault is a fault entry on the
inl row. In a run of our own at ff outside CI (`signoff sim signoff/sar10.toml model --corner ff` on a copy with the
fault's patch) it read 1.285 LSB worst, with 6 of 8 samples outside.

Three sizing attempts on the comparator aimed at the DNL row did not land (note on the offset-change attempts). The
row stays open with its best figure.
