# Decision time of the drawn comparator on held plates

The drawn configuration (signoff/sar10_comparator.toml) judges the decision time on the extracted comparator and SR latch alone. Its testbench used to be the converter's decision testbench, which samples each top plate through the sampling switch from a source behind 1 kohm. The switch is not drawn, so the configuration had to list it as a cell without layout and the row could not run from layout.

## Testbench

The switch is off during a decision, so the drawn configuration now has its own testbench (benches/comparator_decision_held.sp, bench name comparator_decision). Each plate is a 3.27 pF cap_cmim, the size of one DAC array, held at its level through 1 Gohm to its own source. There is no switch and no 1 kohm source, and the configuration lists only sar10_comparator and sar10_srlatch. The operating point sets every plate to its source, so the evaluation starts 31.25 ns into the run rather than after a track phase. The cases, the 1 mV input, the SR latch load and the measurements are those of the converter's testbench, which signoff/sar10.toml keeps.

## Result

`signoff sim signoff/sar10_comparator.toml comparator_decision --corner ss -j 2` on dd5b3dc, extracted netlists:

| Temperature | t_decision_ns | 0.5 V, + / - (ns) | 10.8 mV, + / - (ns) | Comparator current (uA) |
|---|---|---|---|---|
| -40 C | 7.383 | 7.383 / 7.380 | 3.026 / 3.034 | 13.08 |
| 125 C | 6.518 | 6.518 / 6.513 | 3.806 / 3.814 | 15.25 |

The limit is 8 ns. Through the switch the same cells read 7.36 and 6.54 ns (note on the extracted decision time), so leaving the switch out moves the figure by about 0.02 ns. The held low plates read 11.4 mV at -40 C and 11.8 mV at 125 C against their 10.8 mV sources, and the held inputs 0.988 to 0.998 mV. Both temperatures together took 13.6 CPU seconds.
