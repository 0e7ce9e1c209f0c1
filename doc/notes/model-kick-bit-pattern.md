# Model: the comparator's kick follows the array's bit pattern

## What we saw

The first model-agreement run at tt (`signoff sim signoff/sar10.toml model_agreement --corner tt`, outside CI) read
a largest code difference of 5 LSB. The model's codes were spread about 1.1 % wider than the transistors' (41 against
46 at -0.9 V, 982 against 977 at +0.9 V), with the difference growing linearly with the input.

The model's steps were not the cause. A copy of the transistor deck that saved both top plates for two conversions
showed steps within 0.25 % of the measured ones (487.8 mV against 488.9 mV for bit 8) and a sampled difference of
-0.89877 V for -0.9 V in, as the sampled-error fit gives. What it showed instead was a wrong decision at every one
of decisions 8 to 10 of the -0.9 V conversion. When clkc rose, the p plate jumped by about 38.5 mV and the n plate by
about 24.8 mV, whichever plate was higher, so the comparator saw 14 mV in favour of p and called p higher with the
p plate 7 mV below the n plate.

The kick table of the model, taken on bare 3.27 pF cap_cmim plates, reads 0.10 mV at (10 mV, 17 mV) and nothing near
14 mV anywhere near the last decisions' common mode. The same evaluation on the two real arrays with the bits of that
conversion (p bits 4 and 2 at vss, n bits 8, 7, 6, 5 and 3 at vss) gave 33.2 and 25.6 mV 0.8 ns after the clock, and
31.6 and 31.5 mV once settled.

## Cause

The evaluation pulls a fast charge through the input pair's gate capacitance into both plates. On the time scale of
the integration window the bottom plates are not AC ground. They are held through their drivers, and a bottom plate
held at vss by the NMOS answers through another device than one held at vref by the PMOS. The effective capacitance
that takes the kick, and so the kick itself, differs between the sides by their bit patterns, and at the last
decisions it is larger than the residue.

## Fix

The block runs now also measure the kick on the real arrays with every bit at vref, and again with each bit of the p
array alone at vss, and each bit of the n array alone at vss (note on the n array's own bit-pattern tables). At cm_10
and tt the p array's terms run from -0.009 mV for bit 0 to -5.48 mV for bit 8. The first version took them at cm_10 only and added them linearly. They are now
taken at five decision common modes and combined in the reciprocal of each plate's rise, because bits on one array
do not add (note on the bit-pattern kick against common mode).

The converter itself keeps the fault. The best-fit DC error (row dc_inputs) hides it because it acts as a gain error.
It also explains why the measured gain error is 0.99 % where the measured top-plate capacitance alone gives 2.2 %. A comparator change that reduces the pair's gate capacitance seen by the plates during the
integration window, or bottom-plate drivers sized for the kick, would remove it; neither was tried.
