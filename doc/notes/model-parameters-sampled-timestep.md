# Model parameters: the sampled-error run stopped at a turn-off

## What we saw

The first model run at tt after the track time was raised to 250 ns (`signoff sim signoff/sar10.toml model --corner
tt --samples 8 -j 2`) failed at sample 4. The sampled-error deck stopped with "Timestep too small" at 3.65015 us,
0.15 ns after the tenth fall of `sample`, on the inner diode of the isolation box at the p switch's middle node
(`xswp.xdtee`). The bench exited non-zero and every row of that sample read no value, as it must. The other seven
samples ran. Copies of the failing deck with a 1 ns largest step, with a 0.2 ns print step and with `maxord=2`
stopped at the same instant.

## Cause

Not traced past the device. At that instant the p input is at 0.638 V and rising at 1.42 V/us. The same sample ran
with the earlier 100 ns track, whose instants fall elsewhere on the source.

## Fix

The sampled-error deck sets `method=trap`, and every other deck keeps the kit header's gear. The copy with the
trapezoidal rule ran sample 4 to the end. On sample 1, where gear runs as well, it moved c0 by 4 uV (p) and 2 uV (n),
c3 by 0.08 mV/V^3, s1 by 10 and 2 ps/V, and s2 by 15 and 26 ps/V^2, which is the scale of the fit's own scatter
between instant sets.
