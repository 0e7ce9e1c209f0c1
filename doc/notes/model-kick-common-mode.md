# Model: the bit-pattern kick against common mode, and bits that do not add

## What we saw

The model took the kick of the bit pattern (`kick_bit_i`) at the last decision's common mode and applied it at every
decision (design review W2). We measured each bit's term on the real arrays at every decision common mode where the
bit is already switched, at tt without mismatch, with the deck of the block runs. The term of bit 8, and the
common-mode lift of both plates with every bit at vref, read:

| Decision | cm_k (V) | kick of bit 8 at vss (mV) | lift, every bit at vref (mV) |
|---|---|---|---|
| 1 | 0.4985 | | 18.0 |
| 2 | 0.2541 | -4.561 | 23.8 |
| 3 | 0.1318 | -5.088 | 26.4 |
| 4 | 0.0707 | -5.268 | 27.8 |
| 5 | 0.0401 | -5.380 | 28.5 |
| 7 | 0.0172 | -5.459 | 29.1 |
| 10 | 0.0105 | -5.482 | 29.2 |

The other bits follow bit 8 within a few percent, so at decision 2 every term is about 17 % smaller than at cm_10,
at decision 3 about 7 %, and from decision 5 on less than 2 %.

The superposition check then failed. Two bits switched together on the same array do not give the sum of each
alone:

| State, tt, no mismatch | Measured (mV) | Sum of the single bits (mV) |
|---|---|---|
| bits 8 and 7 of the p array, cm_10 | -7.258 | -8.147 |
| bits 8 and 7 of the p array, cm_3 | -6.648 | -7.573 |
| bit 8 of the p array, bit 7 of the n array, cm_10 | -2.828 | -2.817 |
| bit 8 of the p array, bit 7 of the n array, cm_3 | -2.568 | -2.603 |
| all nine bits of the p array, cm_10 | -8.566 | -10.646 |

Bits on opposite arrays add within 0.04 mV, and a bit of the n array gives the term of the same bit of the p array
with the opposite sign within 2 uV (+5.0870 against -5.0883 mV for bit 8 at cm_3). Bits on the same array fall
short of their sum by 11 % for two and 20 % for nine.

## Cause

Each bottom plate answers the fast charge of evaluation through its driver, so every bit loads its plate with an
admittance that depends on whether its driver holds vss or vref. Admittances of one node add, so the plate's rise
is the reciprocal of a sum, and a change of rise is not. On the real arrays each plate's rise, read from the
differential kick and the lift, follows that form closely. Bits 8 and 7 of the p array give 21.35 mV on the p plate
against 21.36 mV from the single-bit runs combined as admittances, and all nine give 19.67 against 19.68 mV.

## Fix

The block runs measure, at the common modes of decisions 2, 3, 4, 7 and 10 and for every bit switched before that
decision, the change of the differential kick (`kick_bit_i_at_k`) and of the lift (`lift_bit_i_at_k`) with bit i of
the p array alone at vss, and the lift with every bit at vref (`lift_at_k`). The n array's bits have tables of their
own (note on the n array's own bit-pattern tables). Decisions 2, 3 and 4 are where bits 8,
7 and 6 are first switched and where the terms still change with common mode. Decisions 5 to 10 lie within 30 mV
of each other, where the terms change by less than 2 %, so 7 and 10 bound them. Bit 5 is first switched at
decision 5 and takes its value at decision 7 there, 8 uV off.

The model interpolates every table linearly in the held plates' common mode, as it does the offsets, and holds a
bit's first value above its first decision. Each switched bit, on either array, adds one term to the reciprocal of
each plate's rise, taken from that bit's single-bit change of that plate. The differential kick of the pattern is
the difference of the two rises, and the lift their mean (note on the lifted common mode).

We compared three ways of combining the single-bit runs against 18 measured patterns at tt without mismatch, at the
common modes of decisions 3, 6, 9 and 10:

| Combination | Largest error of the differential kick (mV) | At the edge between codes 510 and 511 (mV) |
|---|---|---|
| sum of the single bits, as before | 2.08 | -0.55 (0.32 against 0.87 measured) |
| own array in the reciprocal, other array added | 0.56 | +0.24 |
| every bit in the reciprocal | 0.50 | +0.02 |

The last is used. Its largest errors (0.5 mV) are in patterns with eight or nine bits on one array, which only
codes near the ends of the range reach.

## Effect

With the model of this note at tt without mismatch (`signoff sim signoff/sar10.toml model --corner tt --samples 0`),
DNL rose from 0.158 to 0.463 LSB, at codes 512 (+0.46) and 511 (+0.43), SFDR fell from 76.6 to 69.2 dB and SNDR
from 59.47 to 58.74 dB. The
edge between codes 511 and 512 is decided at decision 1 with no bit switched, and the other edges of both codes at
decision 10 with bit 8 on one array and bits 7 to 0 on the other. On the real arrays that pattern kicks +0.865 mV,
so both codes are 0.44 LSB wide on transistors from the kick alone, where the sum of the single bits gave 0.16 LSB.
The first model pass of this note, with the cm tables but the bits still summed, read 0.55 LSB at codes 255 and 768,
where the measured patterns give about 0.16 LSB, which is how the failure showed.

The figures with mismatch are in the note on the model's DNL and the offset change.

In the same run the kick of the bit pattern took 31 s for its 26 evaluations, against 12 s for 10 before, and the
whole set of block runs 168 s against 151 s.

The figures of this note come from sessions on the deck of the block runs (both arrays held at cm_k on 1 Gohm,
the n array's bits given their own sources), run outside CI on the header of
`signoff sim signoff/sar10.toml model --corner tt --samples 0`. The session scripts were not kept.

## Check with mismatch

We repeated nine patterns on the same draw as sample 4 of the 8-sample runs at tt and at ff, on the header and
parameter file of that sample (the single bit 8 of the p array reproduces its `kick_bit_8_at_10` exactly, so the
draw is the same). Differential kick in mV:

| Pattern | tt measured | tt model | tt sum | ff measured | ff model | ff sum |
|---|---|---|---|---|---|---|
| n: 8, p: 7 to 0, cm_10 | +0.674 | +0.968 | +0.354 | +0.688 | +0.885 | +0.665 |
| p: 8, n: 7 to 0, cm_10 | -1.067 | -0.968 | -0.354 | -1.216 | -0.885 | -0.665 |
| n: 8 and 7, p: 6 to 0, cm_10 | +4.469 | +4.742 | +5.496 | +3.353 | +3.855 | +4.093 |
| n: 8, 6 to 0, p: 7, cm_10 | +4.284 | +4.573 | +5.598 | +3.047 | +3.472 | +3.853 |
| p: 8 and 7, cm_10 | -7.266 | -7.174 | -8.117 | -5.257 | -5.237 | -5.687 |
| p: all nine, cm_10 | -8.626 | -8.517 | -10.739 | -6.227 | -6.482 | -7.281 |
| p: 8, 7, 6, 1, n: 5 to 2, 0, cm_10 | -6.720 | -6.611 | -8.082 | -5.019 | -5.074 | -5.577 |
| n: 8 and 7, cm_3 | +6.435 | +6.628 | +7.537 | +4.603 | +5.035 | +5.430 |

The reciprocal holds with mismatch where the bits sit on the p array, within 0.26 mV. The mirror does not. The
patterns of codes 511 and 512 kick +0.674 and -1.067 mV at tt, where the model gives +-0.968 mV, and +0.688 and
-1.216 mV at ff, where it gives +-0.885 mV. Every pattern with its larger bits on the n array is over-read by 0.2 to
0.3 mV at tt and 0.2 to 0.5 mV at ff. The n array's bits are most likely answered by their own drivers and the
comparator's other half, whose mismatch the p array's runs do not see, so the mirror leaves up to 0.5 mV (0.26 LSB)
at ff. The n array's bits are now measured as well, which brings the patterns of codes 511 and 512 within 0.07 mV
(note on the n array's own bit-pattern tables).

## What stays open

- A transistor bisection of the converter's input at codes 511 and 512, against the model's edges, was not run.
