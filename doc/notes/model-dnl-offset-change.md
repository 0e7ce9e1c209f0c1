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
