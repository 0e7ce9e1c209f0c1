# Linearity rows after the comparator's layout change

## What we saw

After the comparator's capacitors were interleaved and three dummies were added to its pair row (note on the
capacitor matching and Magic's DRC), the INL row, met before at every corner, missed at ff.
`signoff sim signoff/sar10.toml model --corner ff -j 6` read INL 0.54 to 0.69 LSB on seven samples and 1.67 LSB on
sample 8, and DNL 1.50 LSB there. The offset bench on the same layout (`signoff sim signoff/sar10.toml
comparator_offset --corner tt,ss,ff -j 8`) gave sample 8 an offset change over the ten decisions of 2.48 / 2.13 /
2.93 mV at tt / ss / ff, where the other seven samples reach at most 1.30 / 1.20 / 1.52 mV. The earlier layout's
worst sample read 1.67 / 1.32 / 2.01 mV.

## Cause

A mismatch sample draws each device in the order that ngspice parses it, and the extracted netlist lists the devices
in Magic's order. The new layout adds three devices and moves the capacitors, so every sample now draws a different
comparator. Without mismatch nothing moved: the offset change at tt stays at 0.0098 mV, and the decision time moved
by at most 0.03 ns. Sample 8 is a comparator whose offset moves by about 1.5 LSB over the ten decisions, and the
codes whose edges fall at different decisions move with it, which reaches the INL as well as the DNL.

## What was done

Nothing in the circuit. The layout was not rearranged to get other draws, because that would pick the samples. The
INL row is listed open with its best figures beside the DNL row, and the offset change that sets both is the term
that the work on the DNL row attacks (design review N1 and N2).
