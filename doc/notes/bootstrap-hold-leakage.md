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

The hold row missed at ff (0.46 LSB) and passed at tt (0.0024 LSB) and ss (0.0017 LSB) with attempt 2. After the switch bulks moved to the middle node in isolated p-wells (done for the voltage across each device, not for leakage), the figures are 0.36, 0.0021 and 0.0017 LSB at ff, tt and ss, and the on-resistance is 172 to 205 ohm at tt, 208 to 266 ohm at ss and 186 to 222 ohm at ff. The window opens 10 ns after the falling edge, because a window that opened at 2 ns caught the end of turn-off charge injection at ss (0.038 LSB). The row stays pending. Lower leakage needs the gate below the source in hold, which means a negative gate level from a charge pump or a higher-threshold device. Neither was tried at the time.

The grounded middle node has a cost when the top is high. The vout device then has the whole top-plate voltage across it, so at ff it leaks in proportion to the held value. This is the likely source of most of the third harmonic that bootstrap_sine reads at ff, where the held value is taken 100 ns into the hold. It was not separated from charge injection by a run.

## The bench understated the case

An independent review of the switch showed that the attempts above were judged on the wrong case. With the middle node grounded in hold, the vout-side device carries the whole top-plate voltage, not the 10 mV of a top at the last decision's common mode. Monotonic switching keeps the higher plate up for several cycles, and at ff and 125 C the review's run of a mid-scale conversion moved the residue by 1.18 LSB at decision 10, enough to lose codes 511 and 512.

bootstrap_hold now also holds tops sampled at 0.5 V and 1.0 V over the whole hold, and droop_lsb is the worst of the four tops. This is a single-side bound, since a real conversion brings each plate down within a few cycles.

| Corner | top at 10 mV, vin 0.5 V | top at 10 mV, vin 1.0 V | top at 0.5 V | top at 1.0 V |
|---|---|---|---|---|
| tt | 0.0020 | 0.0021 | 0.015 | 0.025 |
| ff | 0.36 | 0.36 | 4.37 | 6.86 |

Attempt 4 left the middle node floating in hold (MT's gate on vss, in a scratch copy). The stack then gives the vout-side device a negative gate-source voltage when its top is high, and the high tops moved only 0.032 and 0.011 LSB at ff. The low tops with a high input then rose 1.10 and 1.48 LSB, because the middle node floats up towards vin. The worst case fell from 6.86 to 1.48 LSB, still far over 0.05 LSB, so the design keeps the grounded middle node until one of the two fixes that address both cases is tried: a middle node driven to follow the top plate, or a gate taken below vss in hold.

## Middle node that follows the top plate

The grounded middle node is replaced by a follower. MF is an NMOS with its gate on vout, its drain on vdda and its source on tee, and MT becomes a weak sink gated by xdis. In hold, tee then sits a threshold below a high top, so MSWB has its gate far below its source and carries only a fraction of the top-plate voltage. Under a low top the follower is off and the sink holds tee near vss, which is the grounded case again.

MSWA leaks from vin into tee, and in the first runs that leakage lifted tee towards the top whenever the input moved up after the switch opened, so the low tops looked better than a real conversion would make them. bootstrap_hold therefore holds a fifth top at 10 mV with its input left at 16 mV, and every figure below includes it.

Attempt 5 kept the 8 um pair (MF 1 um with its bulk on vss, MT 0.15/6 um). Attempt 7 split the pair into 12 um on vin and 4 um on vout, because the low-top leakage scales with the width of MSWB while the high tops no longer depend on it.

| Attempt | tt | ss | ff | Worst top at ff |
|---|---|---|---|---|
| 5, 8 um pair | 0.0081 | 0.026 | 0.368 | 10 mV with vin at 16 mV |
| 7, 12 and 4 um | 0.0040 | 0.020 | 0.210 | 10 mV with vin at 16 mV |

At ff attempt 5 moved the five tops by 0.193, 0.096, 0.039, 0.017 and 0.368 LSB (in bench order) and attempt 7 by 0.081, 0.014, 0.013, 0.019 and 0.210 LSB. Attempt 7 read 238 to 289 ohm at tt, 298 to 386 ohm at ss and 252 to 307 ohm at ff, and its HD3 at ff was -81.0 dBc. These runs used scratch copies of the subcircuit in the bench decks, run by ngspice with the corner headers of signoff sim, on the design of the time (with the first two changes of the stress note).

## Gate below vss in hold

Attempt 6 added to attempt 7 a 3.5 x 3.5 um cap_cmim from g to the inverted, delayed xdis, and drove M8 by a three-input NOR of sample, sd and xdis, so that the discharge stack lets go before the kick. g went to -0.144 V 20 ns into the hold at ff, but it had drifted to +0.18 V by the end of the hold, which turned the switches partly on.

| Attempt | tt | ss | ff |
|---|---|---|---|
| 6, g kicked below vss | 0.031 | no result | 10.4 |

The runs at tt and ff needed a nodeset on g to find their operating point, and the ss run stopped at its operating point even with it. Every run with the n-well around M7 on g stopped at the kick, because the kicked g forward-biases that well. A floating g cannot hold a negative level, because M3 leaks into it from y at vdda and M8 conducts in reverse once its drain is below its gate. Holding g at a negative rail instead puts vdda plus the rail across M2, M3 and M7, whose other terminals sit at vdda or y in hold, and across M10 and M8, whose gates are at vdda. The limit on device stress therefore rules out a negative gate on the shared gate node. A split gate for MSWB alone would still carry the top plate at 1.0 V against its negative level, which the stress limit allows only up to vdda - 1.0 V (80 mV at ss), while the low-top case at ff needs about 0.1 V. This route was not pursued further.

## Attempt 8

Attempt 8 was made on all the stress changes, including M12 at 0.3 um, and added three changes to attempt 7 to bring down the stress on MF (stress note). A 6 x 6 um cap_cmim (54 fF) on tee halved the dip of tee below vss at turn-off. MT went to 0.15/3 um, because with the cap and the 0.15/6 um sink tee was still moving 60 ns into the hold at ss, and the top followed through the drain junction of MSWB (0.050 LSB at ss, and 0.082 LSB with a 150 fF cap). MF went to 2 um in the well of the switch pair, because with MF at 1 um and its bulk on vss thd_dbc read -75.46 dBc at ff.

| Attempt | tt | ss | ff |
|---|---|---|---|
| 8 | 0.0061 | 0.030 | 0.242 |

With `signoff sim benches/crossings.toml bootstrap_hold` it read 0.020 at ss_cold_high, 0.263 at ff_hot_low, 0.028 at ss_bcs and 0.208 at ff_wcs, and cdac_settle read 0.030 LSB at ff. thd_dbc read -76.74 dBc at ff but -75.56 dBc at tt, so attempt 8 was not kept. The stress changes alone, with the grounded middle node and the 8 um pair, read -72.73 dBc at tt with M12 and -82.15 dBc (HD3, scratch run) without it, so most of that loss came from M12 (stress note), not from the follower.

## Attempt 9 and the design

The design is attempt 9: attempt 7 (MF 1 um with its drain on vdda and its bulk on vss, MT 0.15/6 um, switches 12 and 4 um) on top of the stress changes without M12, with a 5 x 5 um cap_cmim (about 37 fF) on tee. The cap cuts the dip of tee under MF, and it is small enough that the slower settling of tee keeps the hold row met at ss. Without the cap (attempt 7 on the same base) the figures were 0.0037, 0.021 and 0.206 LSB at tt, ss and ff, with thd_dbc at -81.22, -82.5 and -79.09 dBc, but 158.6 mV of stress at tt. Figures of the design from `signoff sim signoff/sar10.toml bootstrap_hold --corner CORNER`:

| Corner | droop_lsb |
|---|---|
| tt | 0.020 |
| ss | 0.041 |
| ff | 0.218 |

At ff the five tops moved by 0.089, 0.021, 0.018, 0.018 and 0.218 LSB, so the worst is the top at 10 mV with its input left at 16 mV. At ss the worst is the top at 1.0 V (0.041 LSB), which follows tee through the drain junction of MSWB while the sink brings tee down from vin. The on-resistance is 240 to 295 ohm at tt, 301 to 394 ohm at ss and 253 to 314 ohm at ff over 0 to 1.0 V (short transient of its own, ideal sources, 5 mV across the switch). The other figures are in the status table of the stress note. The hold row is met at tt and ss and missed at ff. The remaining leakage is that of MSWB with a top near 10 mV, vss on its gate and tee within a few millivolts of vss, which a follower with a threshold of offset cannot remove, and a gate below vss is ruled out by the stress limit (see above).
