# Model: the bit-pattern lift depends on the solver's operating point

## What we saw

While cutting the cost of the block runs we tried two changes on the kick decks that leave the circuit as it is.
One skipped the direct Newton attempt of every operating point (`.option noopiter`), because it fails on every
evaluation and gmin stepping then finds the point. The other moved the clock edge from 1 ns to 0.3 ns, because the
comparator sits in reset from its operating point until then. At tt they changed no table entry by more than
0.1 uV. At ff they did. With both in place, and with the coarser time steps of the next paragraph,
`signoff sim signoff/sar10.toml model --corner ff --samples 2 -j 1` moved sample 1 from DNL 0.674 to 0.580 LSB and
INL 0.795 to 0.721 LSB, against the unchanged commit 94b680f.

The lift tables had moved. At ff sample 1 `lift_bit_5_at_10` went from -0.609 to -0.041 mV and `lift_at_10` from
36.353 to 36.087 mV, and the kick of bit 8 at cm_7 by 30 uV. We repeated three evaluations at cm_10 in a fresh
session on the same draw (all bits at vref, then bit 8 and bit 5 of the p array alone at vss):

| Deck | Lift, all bits at vref (mV) | Kick change, bit 8 (mV) | Lift change, bit 5 (mV) |
|---|---|---|---|
| as in the block runs | 36.399 | -4.466 | -0.336 |
| stopped at 3 ns in place of 16 ns | 36.399 | -4.466 | -0.336 |
| gmin stepping only | 36.087 | -4.435 | -0.041 |
| clock edge at 0.3 ns | 36.087 | -4.435 | -0.040 |
| parameter file of the block runs | 36.353 | -4.464 | -0.609 |

The tables also jump when only the plates' level moves by a microvolt. With the solver settings and clock of
94b680f but the coarser time steps that we tried in the steps and sampled-error runs, cm_7 moved by about 1 uV at ff
sample 1. The block runs then read `lift_bit_8_at_7` as -3.173 mV against -2.573 mV, and the model bench moved INL
from 0.795 to 0.734 LSB. A session of the bit-pattern runs up to decision 7 on the same draw, at the common modes of
94b680f, repeats -2.573 mV exactly, both with the 16 ns stop and with the 3 ns one. Sample 2 moved by as much in
common mode and kept every table entry within 0.1 uV.

The stop of each run matters too once it falls before the outputs have latched. Stopping every single-bit run 0.3 ns
after the trip of the first run at its common mode, about 2.2 ns in place of 3 ns, left every cm_k as it was and
moved `lift_bit_6_at_4` at ff sample 2 by 0.20 mV, and the model bench moved DNL there from 0.581 to 0.635 LSB.
Runs stopped at 3 ns, where the outputs have latched, repeat the 16 ns runs on all four samples at tt and ff.

The model bench runs of this note are `signoff sim signoff/sar10.toml model --corner C --samples 2` on working copies
of this branch, the first two before 64c01b8 and the last between 64c01b8 and 27ffcdd, each against 94b680f. The
single evaluations are sessions of the block runs' own deck on the header of those runs.

## Cause

Not traced to a node. Either change alone gives the same other answer, and the last row shows that the block runs'
own session, which has taken 28 evaluations before these, reads yet another lift. The operating point of a held
plate on 1 Gohm is only fixed to the solver's current tolerance, and each operating point in a session most likely
starts from the solution that the run before it left, so the lift carries the history of the session and jumps with
a microvolt of common mode. The differential kick moves by tens of microvolts, and the lift by up to 0.6 mV, which is
the scatter between neighbouring decisions that the note on the n array's own tables reported.

## Fix

The kick decks keep their solver settings, clock and order of evaluations, and the steps and sampled-error runs keep
their time steps, so that every cm_k and with it every table repeats the earlier runs to the last printed digit.
Only the kick decks' stop was moved, to 3 ns, which gives the same numbers. The dependence itself is
left open. A measurement of the lift that does not depend on the solver's start would need each plate's operating
point pinned, which changes the deck and so the tables, and it has to go through the model bench at every corner.
