# Bootstrap switch leakage in hold at ff and 125 C

## Problem

The top plate must hold its charge over the 750 ns of conversion. At ff, 1.32 V and 125 C a sg13_lv NMOS with its gate at vss leaks about 6 nA per um of width at 1 V across it, and a switch wide enough for 500 ohm is several um wide. The hold limit of 0.05 LSB over 750 ns on 3.27 pF allows about 0.4 nA.

We measured with bootstrap_hold: the top is held at about 0.01 V (the last decision's common mode) with vin moved to 0.5 V and 1.0 V after the switch opens, and the worst change over the hold is taken in LSB.

## Attempts at ff

| Attempt | Switch | Top held at | droop_lsb | Ron at ss, 0 to 1 V |
|---|---|---|---|---|
| 1 | one NMOS, 8 um | 6.3 mV | 5.18 | 111 to 181 ohm |
| 2 | two 8 um NMOS in series, middle node grounded in hold | 9.8 mV | 0.46 | 253 to 471 ohm |
| 3 | as 2 with 16 um on vin and 4 um on vout | 10.5 mV | 0.24 | 327 to 629 ohm |

Attempt 1 used the same boost circuit with the single switch in place of the pair. Its on-resistance was taken with the first boost circuit, whose gate node was lighter. Attempt 2 is the design. Attempt 3 misses the 500 ohm on-resistance limit at ss and was not kept. A 12 um device on the vin side with 8 um on vout gave 0.40 LSB (window from 2 ns) and 214 to 410 ohm, but bootstrap_sine fell from -76.9 to -74.4 dBc at ff, so it was not kept either.

With the middle node at vss, the device on vout sees only the top-plate voltage across it. Its leakage then falls with Vds as 1 - exp(-Vds/Vt), which gives the factor of 13 between attempts 1 and 2. The rest scales with the width of the vout device, which the on-resistance limit bounds.

## Status

The hold row missed at ff (0.46 LSB) and passed at tt (0.0024 LSB) and ss (0.0017 LSB) with attempt 2. After the switch bulks moved to the middle node in isolated p-wells (done for the voltage across each device, not for leakage), the figures are 0.36, 0.0021 and 0.0017 LSB at ff, tt and ss, and the on-resistance is 172 to 205 ohm at tt, 208 to 266 ohm at ss and 186 to 222 ohm at ff. The window opens 10 ns after the falling edge, because a window that opened at 2 ns caught the end of turn-off charge injection at ss (0.038 LSB). The row stays pending. Lower leakage needs the gate below the source in hold, which means a negative gate level from a charge pump or a higher-threshold device. Neither was tried.

The grounded middle node has a cost when the top is high. The vout device then has the whole top-plate voltage across it, so at ff it leaks in proportion to the held value. This is the likely source of most of the third harmonic that bootstrap_sine reads at ff, where the held value is taken 100 ns into the hold. It was not separated from charge injection by a run.

## The bench understated the case

An independent review of the switch showed that the attempts above were judged on the wrong case. With the middle node grounded in hold, the vout-side device carries the whole top-plate voltage, not the 10 mV of a top at the last decision's common mode. Monotonic switching keeps the higher plate up for several cycles, and at ff and 125 C the review's run of a mid-scale conversion moved the residue by 1.18 LSB at decision 10, enough to lose codes 511 and 512.

bootstrap_hold now also holds tops sampled at 0.5 V and 1.0 V over the whole hold, and droop_lsb is the worst of the four tops. This is a single-side bound, since a real conversion brings each plate down within a few cycles.

| Corner | top at 10 mV, vin 0.5 V | top at 10 mV, vin 1.0 V | top at 0.5 V | top at 1.0 V |
|---|---|---|---|---|
| tt | 0.0020 | 0.0021 | 0.015 | 0.025 |
| ff | 0.36 | 0.36 | 4.37 | 6.86 |

Attempt 4 left the middle node floating in hold (MT's gate on vss, in a scratch copy). The stack then gives the vout-side device a negative gate-source voltage when its top is high, and the high tops moved only 0.032 and 0.011 LSB at ff. The low tops with a high input then rose 1.10 and 1.48 LSB, because the middle node floats up towards vin. The worst case fell from 6.86 to 1.48 LSB, still far over 0.05 LSB, so the design keeps the grounded middle node until one of the two fixes that address both cases is tried: a middle node driven to follow the top plate, or a gate taken below vss in hold.
