# Model parameters: hold leakage peaks at a 0.25 V plate

## What we saw

The leakage table at ff (no mismatch) reads -1194 V/s at a 0.25 V plate with the input at 0 V and -1112 V/s with it at 1.0 V, about 0.46 LSB over a 750 ns hold. The other plate levels leak far less: +119 to +752 V/s at 0 V, -63 to -65 V/s at 0.5 V, -15 V/s at 0.75 V and -27 V/s at 1.0 V. At tt the same point reads -30 to -36 V/s (0.015 to 0.019 LSB/us). The hold-droop bench holds its tops at 10 mV, 0.5 V and 1.0 V, and reads 0.218 LSB at ff. A free plate on its own array, sampled at 0.25 V at ff, droops at -1183 V/s, so the table is not an artefact of holding the plate on a source.

## Cause

In hold the middle node (tee) of the switch is held by the follower whose gate is the plate. At ff with a 0.25 V plate the follower holds tee at only 57 mV (mean from 600 to 1200 ns), so the output-side switch device has about 0.19 V across it with its gate 57 mV below its source, and it leaks in weak inversion. With a 0.5 V plate tee sits at 0.22 V, the device's gate is 0.22 V below its source, and the rate falls to -128 V/s.

## Fix

None in the model parameters. The table carries the rate to the model, which integrates it along each conversion. The switch is outside this work, so the finding goes to the switch's owner: the hold-droop bench does not hold a top near 0.25 V and misses the worst level by about a factor of two at ff.
