# Offset bisection stopped on a slow decision at ss

## What we saw

The offset bench at ss with 8 samples gave no figure, because sample 2 stopped at 0.5 V common mode with outp at 0.410 V and outn at 0.446 V, 12.5 ns after the clock. The step was the eleventh of the bisection, with 0.64 mV in and the offset within about 10 uV of it.

## Cause

The bisection closes in on the offset, so its last steps put only microvolts of effective input on the latch. At ss and -40 C, 1 mV already takes 7.7 ns, and each further factor of e less input adds one regeneration time constant. A step that lands close enough to the offset is still resolving when the levels are read, and the bench treated that as a failed run.

## Fix

A step that reads two levels without a winner is run again with the levels taken at 29.5 ns instead of 13.5 ns, still inside the 31 ns that the converter gives the comparator. A step that is still open then, or whose output cannot be read, fails the run as before. The retry is covered by its own tests (both polarities, no retry on a clean decision, failure when still open, no retry on garbled output).
