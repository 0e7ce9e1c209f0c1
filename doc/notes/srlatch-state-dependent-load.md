# SR latch load moved the comparator offset with the stored decision

## What we saw

With the comparator outputs wired straight into the NOR gates, a symmetric comparator without mismatch showed an offset of +0.21 mV at 0.5 V common mode and +1.2 mV at 10 mV, and the sign flipped with the state the latch held before the decision. In a conversion the latch holds the previous decision, so this is a hysteresis that depends on the code and on the common mode.

## Cause

Each comparator output drove one NOR input. The gate capacitance seen there depends on whether that NOR's output sits high or low (Miller charge and the state of the series PMOS), so outp and outn were loaded unequally whenever q and qb differ.

## Fix

Each latch input now goes through two matched inverters before the NOR pair. During reset both comparator outputs are low and both first inverters sit in the same state, so outp and outn see the same load whatever the latch stores. The same bisection then returns ±5 µV (the step size) in both latch states.
