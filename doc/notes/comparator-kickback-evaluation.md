# Comparator kickback read after reset missed the kick during evaluation

## What we saw

The kickback bench held two equal 3.27 pF plates at one common mode with 1 mV between them and compared the differential top-plate voltage before the clock with its value after the reset. It read 0.0017 LSB at tt. In the converter at tt, the mean differential kick over the first nanosecond of evaluation runs from +0.56 LSB to -0.56 LSB with the input, and three of 80 decisions went against the settled residue.

## Cause

The kick of the input pair's gate charge is largest while the comparator integrates, when one side conducts far more than the other, and most of it returns at reset. Equal plates near one common mode show neither the integration kick nor its dependence on the two top-plate levels.

## Fix

Both the kickback and the decision bench now sample each side onto a 3.27 pF cap_cmim through the real switch (sar10_bootstrap) from a source behind 1 kohm. The comparator sees the held top plate and the switch's off junctions, as in the converter. The sar10_cdac array itself made the run longer than ten minutes, and at the top plate it is the same capacitance.

The kickback bench holds five cases at the levels of a real conversion.

| Case | Top plates (V) | Common mode |
|---|---|---|
| 1, 2 | 0.725 and 0.275, both ways | decision 1 |
| 3 | 0.355 and 0.155 | decision 2 |
| 4, 5 | last decision, 1 mV both ways | about 10 mV |

The figure is the differential kick averaged over the integration window (clkc at vdd/2 to the mean output at 0.1 vdd), which is what the comparator integrates, in LSB of 1.953 mV. The peak during evaluation and the residue after reset are printed beside it. A held top has no DC path, and the operating point at ss and -40 C failed without one, so each top has 1 Gohm to its own source (a time constant of 3 ms).

## Result

`signoff sim signoff/sar10.toml comparator_kickback --corner tt`, in LSB:

| Comparator | Case 1 | Case 3 | Case 4 | Peak, case 1 | After reset, case 1 |
|---|---|---|---|---|---|
| second pass (8u/0.5u pair) | 0.61 | 0.56 | 0.005 | 2.81 | 0.011 |
| unit devices, first pass (16u/0.5u pair) | 2.00 | 1.11 | 0.006 | 6.05 | 0.025 |
| unit devices, third pass (20u/0.5u pair) | 2.36 | 1.32 | 0.007 | 7.32 | 0.031 |

The third pass reads 1.74 LSB at ss and 3.12 LSB at ff in case 1, and 0.007 and 0.008 LSB in case 4. At ff, 0.18 LSB of case 1 stays after reset. We have not separated it from the off switch's leakage at 125 C over the 50 ns that the bench waits.

The kick grows with the input difference and with the pair's gate area and stays below 0.01 LSB at the last decision, where the plates are close. A large kick at decision 1 cannot flip that decision, and less than 0.03 LSB of it stays on the plates after reset. The stretch row takes the worst case, so it reads above its 0.25 LSB. The model still needs the kick as a term of both top-plate voltages.
