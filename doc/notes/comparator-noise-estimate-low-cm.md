# Comparator .noise estimate is high at the last decision's common mode

## What we saw

The noise bench at tt gave 0.93 mV rms at 0.5 V (T_int 1.40 ns) and 6.0 mV rms at 10.8 mV (T_int 0.85 ns) at -40 C, and 0.89 mV and 5.3 mV at 125 C, against the specification's 0.5 mV.

## Cause

The estimate takes the operating point with the clock held in evaluation. At that point the integration nodes have charged up to the tail node, so the input pair is biased in triode and the gain from the input to the integration nodes is small, most of all at low common mode where the tail node is lowest. The input-referred density is then the latch and reset noise divided by that small gain. This is the same loss of integration gain that moves the offset at low common mode, seen from the operating point after integration has ended rather than during it.

## Open

Two things need work: the design (more integration gain at low common mode, see the offset note) and the estimate, whose operating point lies past the integration phase. Neither has been changed yet.
