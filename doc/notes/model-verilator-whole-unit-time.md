# Model codes differed between Verilator and Icarus

## What we saw

The first build of the model had a time unit of 1 ns. On `tests/cases/model_example.params` the 4096-point sine
record gave two codes one LSB apart between Verilator and Icarus (conversions 186 and 813 with noise off, 68 and 2594
with noise on, seed 3). The ideal parameter file gave the same codes in both.

## Cause

The model took the input slope at the sampling instant from a quadratic through the input at the last three clock
edges. In Verilator `$realtime` came back in whole time units, so the edge times 593.75 and 656.25 ns read as 593 and
656 ns, and the slope of the first sample read 1.363 V/us against 1.331 V/us in Icarus (1.327 V/us from the sine
itself). Only the terms that depend on slope or time (the sampling error's slope terms and the leakage) saw it, which
is why the ideal file agreed.

## Fix

The model's time unit is now 1 ps, the same as its precision, so whole units lose nothing on the clock grid. The
record testbench computes its input from a count of clock half periods instead of `$realtime`, and sets each value a
quarter period before the edge that reads it, so no input changes in the same time step as a clock edge. Both
simulators now give the same 4096 codes on the example file, with noise on and off.

We also met three limits of Icarus 13 while building the model, and wrote around them: no `case` on a string, no
`getc` (string indexing works), and no unpacked arrays or output arguments in function ports.
