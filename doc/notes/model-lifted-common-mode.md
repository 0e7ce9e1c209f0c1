# Model: offset, noise and decision time at the lifted common mode

## What we saw

Evaluation pulls both plates up while the comparator integrates (design review W3). The model looked up offset,
noise and decision time at the held plates' common mode. Reading the block runs showed that none of the three
includes the lift:

- The offsets are bisected on the comparator testbench of the offset bench, whose inputs are DC sources through
  100 ohm, so the input common mode stays at cm_k during evaluation.
- Noise uses the same testbench in the noise bench's two circuits, with the inputs on the same sources.
- Decision time uses that testbench too, with PWL sources through 100 ohm, at cm_10.

On the real arrays the lift, averaged over the integration window as the kick is, runs from 18 mV at cm_1 to 29 mV
at cm_10 with every bit at vref (tt, no mismatch). Each bit at vss holds its plate down, so in a conversion it is
smaller. At decision 10 the patterns of codes 255, 256, 511 and 767 read 23.1 to 23.6 mV. At decision 10 the
comparator therefore works near 34 mV and not at 10.5 mV, between the common modes of decisions 5 and 6.

## Fix

The lift comes from the kick runs on the real arrays that the bit-pattern tables need, which print the common
mode's average over the integration window beside the differential one (note on the kick against common mode). The
other way, bisecting the last decision's offset on the held arrays, would take about 6 evaluations on the arrays for
each common mode and give the offset of one bit pattern only, with noise and decision time still on stiff sources.
The table adds no evaluation.

At each decision the model forms each plate's rise from the lift with every bit at vref and the switched bits (note
on the kick against common mode), takes their mean as the lift, and looks up offset and noise at the held common mode
plus that lift. The kick tables stay indexed by the held common mode, at which they are measured, so no term is
counted twice: the differential kick is the difference of the two rises and the lift only moves the look-up.
Decision time has one t0 and tau, so it is now measured at cm_10 plus the lift of code 511's pattern at decision 10
(bit 8 on the n array, bits 7 to 0 on the p array), with the input centred on the offset interpolated there.

Above cm_1 the offset and noise tables are held at their first value, so decision 1, which looks up at about
0.52 V, keeps offset_1 and noise_1. The offset between 0.50 and 0.52 V was not measured.

## Effect

The lift moves the last decisions' look-up from cm_10 to between cm_5 and cm_6, where the offset has not yet
fallen as far. Over the 8 fixed-seed samples the offset step from decision 1 to the edge between codes 510 and 511
changes by at most 0.16 mV at tt (sample 4: -1.672 to -1.511 mV) and 0.22 mV at ff (sample 4: -1.984 to
-1.763 mV). That is 10 % of the step at tt and 11 % at ff in the worst samples. The lift of code 511's pattern at
decision 10 reads 22.9 to 25.0 mV at tt and 31.0 to 32.9 mV at ff. These figures come from the parameter files of
the runs in the note on the model's DNL and the offset change, with the model's own interpolation.

Decision time hardly moves. At tt without mismatch t0 and tau read 2.856 and 0.2406 ns at the lifted common mode,
against 2.861 and 0.2403 ns at cm_10.
