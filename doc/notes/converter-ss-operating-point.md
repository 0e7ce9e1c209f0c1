# Converter bench has no operating point at ss

## What we saw

adc_dc ran at tt (0.41 LSB) and ff (0.46 LSB), but at ss (1.08 V, -40 C) ngspice found no operating point. Gmin stepping, source stepping and the transient fallback all failed, and every node went to nan. ngspice named an internal node of a comparator latch NMOS as singular.

## Cause

In reset the sampling switches are open and the comparator is in reset, so both top plates float on their arrays. The comparator's latch nodes sit at zero bias. At -40 C the leakage of these devices is so small that the nodes have no usable DC conductance, and the matrix is singular. The comparator and switch benches drive their inputs through resistors, so they never met this.

## Fix

The bench sets `.option rshunt=1e12`, a 1 Tohm path from every node to ground. It leaks 1 pA at 1 V, which moves a held top plate by about 0.0001 LSB over a 750 ns hold. With it the ss run converts all eight inputs (0.50 LSB after best fit). The option is in the converter bench only, so the block benches still show a node that floats by mistake.

The figures in this note come from the single runs made while the bench was mended, before later changes to the comparator and the switch, so they differ from the results table in the README, which comes from the CI run that it names.
