# Comparator decides the wrong way with the latch PMOS bulk on its source

## What we saw

With the input pair at 16u/0.13u (ng=8) and the latch PMOS at 4u/1u (ng=2) with each bulk on its own source, the comparator took the wrong decision at every common mode, so the offset bisection could not bracket the offset (tt, no mismatch). The netlist was checked first. MLATPP has drain outp, gate outn, source and bulk dp, and MLATPN has drain outn, gate outp, source and bulk dn, as intended.

## Cause

A transient at 0.5 V common mode with 1 mV in shows it. dp - dn grows to +9.5 mV within 1.5 ns, while outp - outn goes to -7 mV and regenerates from there. Both outputs rise to about 0.4 V before either latch PMOS conducts. Each output is the gate of the opposite latch PMOS, and with the bulk on the source the whole gate-to-well capacitance (about 4 um2 of gate) ties it to the opposite integration node. That capacitance is larger than the rest of the output node, so each output follows the wrong integration node until conduction takes over.

The cause was confirmed by adding a dummy PMOS of the same size on each side, with its gate on the output and its source, drain and bulk on the same side's integration node. The two coupling paths then cancel, and the decision had the right sign at 0.5, 0.1 and 10.8 mV common mode.

With the bulk on the tail node instead, the sign stays right at 0.5 V, but the tail step at the clock edge lifts both outputs by about 0.13 V through the same gate-to-well capacitance. The latch PMOS then need dp above about 0.55 V, which is past the pair's saturation limit below 0.25 V common mode, and the offset left the ±20 mV bisection range there.

## Fix

Not adopted. The neutralized latch decides correctly, but it moves the offset onto the latch NMOS (see the note on offset drift at low common mode, third pass), so the schematic keeps the latch PMOS bulk on vdda.
