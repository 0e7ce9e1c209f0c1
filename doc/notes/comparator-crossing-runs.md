# Comparator at the crossings of the specification's ranges

We ran the decision and offset benches of the third unit-device pass once at the corners of `benches/crossings.toml`, outside CI:

```
signoff sim -j 1 benches/crossings.toml comparator_decision --corner NAME
signoff sim -j 1 benches/crossings.toml comparator_offset --corner NAME --samples 2
```

The offset bench takes no single sample (`--samples` accepts 0 or 2 or more), so it ran two. The decision row carries its own temperature ends, so each crossing ran at -40 C and 125 C whatever the corner's own temperature.

| Corner | Process, supply, passives | t_decision (ns), -40 C / 125 C | Current (uA), -40 C / 125 C | Offset change 0.05 to 0.5 V (mV), samples 1 / 2 | All ten decisions (mV) |
|---|---|---|---|---|---|
| ss_cold_high | ss, 1.32 V, wcs | 2.54 / 3.43 | 14.8 / 16.8 | 0.98 / 0.50 | 1.18 / 0.63 |
| ff_hot_low | ff, 1.08 V, bcs | 3.84 / 4.55 | 12.4 / 15.1 | 1.47 / 0.81 | 1.79 / 1.01 |
| ss_bcs | ss, 1.08 V, bcs | 6.73 / 6.37 | 10.6 / 12.5 | 0.75 / 0.38 | 0.95 / 0.53 |
| ff_wcs | ff, 1.32 V, wcs | 2.04 / 2.83 | 17.1 / 19.7 | 1.55 / 0.87 | 1.83 / 1.04 |

The comparator decides the right way at every crossing, and every bisection brackets its offset. The decision time stays within 8 ns with the slowest case at ss_bcs (6.73 ns), close to ss itself (7.09 ns). The offset change misses the specification's 1.0 mV in one of two samples at both fast crossings, as it does at ff, so the crossings add no new failure to the open offset rows. The current is the comparator's own supply at ten decisions a microsecond, and it is highest at ff_wcs and 125 C (19.7 uA).

## Drawn comparator

The table above is the schematic of the third pass. After the pair and tail were widened for decision time after extraction (pair 12 and tail 14 units a side), the decision bench ran again at each crossing with the same command, on the extracted comparator and SR latch. The offset bench was not run again at the crossings.

| Corner | t_decision (ns), -40 C / 125 C | Current (uA), -40 C / 125 C |
|---|---|---|
| ss_cold_high | 2.62 / 3.45 | 17.7 / 19.9 |
| ff_hot_low | 3.81 / 4.36 | 14.8 / 17.6 |
| ss_bcs | 7.10 / 6.40 | 12.7 / 14.9 |
| ff_wcs | 2.01 / 2.76 | 20.1 / 23.0 |

The drawn comparator decides within 8 ns at every crossing, the slowest again at ss_bcs and -40 C. Its own current reaches 23 uA at ff_wcs and 125 C.
