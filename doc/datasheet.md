# lagless_sar10 datasheet

lagless_sar10 is a 10-bit, 1 MS/s fully differential SAR ADC on IHP SG13G2 for on-die telemetry. Two gate-boosted
switches sample the input onto the top plates of two binary cap_cmim arrays of 512 units a side. Monotonic switching
then drops one bottom plate from vref to vss after each decision, so both top plates only fall, and a PMOS-input
StrongARM with a NOR SR latch decides ten times per conversion. The sequencer and SAR register are synthesisable
SystemVerilog.

Every figure below is from the CI run of commit de043e5 on a clean clone (`signoff run signoff/sar10.toml`) and comes
from schematic netlists with junction areas and estimated wire loads, unless it says otherwise. No block is drawn
yet, and the real-number model is not built yet.

## Operating conditions

| Parameter | Value |
|---|---|
| Supplies vdda, vddd | 1.08 to 1.32 V (1.2 V typical) |
| Reference vref | 1.0 V, fed through 10 ohm and 1 nH on the bench |
| Temperature | -40 to 125 C |
| Clock | 16 MHz, 16 cycles a conversion, 4 of them tracking |
| Input | 0 to 1.0 V a side, common mode 0.5 V, full scale 2.0 V peak-to-peak differential, 1 kohm source |
| Reset | rst_n low for at least four cycles, released in a low clock half |

## Performance

| Parameter | Condition | tt | ss | ff | Unit |
|---|---|---|---|---|---|
| Worst DC error after best-fit offset and gain | eight inputs over ±0.9 V, first conversion after reset included | 0.51 | 0.41 | 0.49 | LSB |
| Measured gain | codes per volt over the ideal 512 | 1.0117 | 1.0104 | 1.0121 | |
| Analog current, vdda and vref | 1 MS/s | 4.25 | 3.72 | 5.52 | uA |
| Comparator offset change, 0.05 to 0.5 V | worst of 8 mismatch samples | 3.32 | 2.80 | 4.36 | mV |
| Comparator offset change, ten decisions | worst of 8 mismatch samples | 4.35 | 3.96 | 5.39 | mV |
| Comparator noise (.noise estimate) | last decision's common mode, worse of -40 and 125 C | 1.32 | 1.21 | 1.41 | mV rms |
| Comparator noise (.noise estimate) | 0.5 V common mode, worse of -40 and 125 C | 0.59 | 0.54 | 0.63 | mV rms |
| Decision time, 1 mV | worse common-mode end, -40 and 125 C | | 7.73 | | ns |
| Kickback on a held top plate | | 0.0017 | 0.0001 | 0.0023 | LSB |
| Switch distortion | -1 dBFS at 484.4 kHz through 1 kohm, harmonics 2 to 5 | -89.0 | -92.8 | -80.3 | dBc |
| Top-plate droop over the 750 ns hold | worst of four held tops | 0.025 | 0.020 | 6.86 | LSB |
| Switch device voltage over vdda | edges included | 135 | 124 | 123 | mV |

The measured gain is above 1 because each bit moves the top plate by vref Ci/(C + Cp), so the codes per volt rise by
1 + Cp/C. The gain at tt puts the top-plate parasitic at about 1.2 % of the array, inside the 2 % budget. Two figures
come from short runs outside the sign-off benches. The comparator's input capacitance at tt is about 12 fF in reset
and rises to 45 fF during evaluation at the lowest common mode. The switch's on-resistance over a 0 to 1 V input is
172 to 205 ohm at tt, 208 to 266 ohm at ss and 186 to 222 ohm at ff.

![Error after best fit of the eight DC inputs](img/adc_dc_error.png)

![Comparator offset change over the ten decision common modes](img/comparator_offset_cm.png)

The plots are made by `doc/plots.py` from the run folder of the same CI run.

## Error budget

The specification's SNDR row is judged on the model, which is not built yet, so the sum below is not compared with a
model. It adds the measured block figures in quadrature against a -1 dBFS sine (0.630 V rms). The offset change is
taken as its spread over the ten decisions divided by the square root of 12.

| Source | Plan | tt, worst sample | ff, worst sample |
|---|---|---|---|
| Quantisation | 0.564 | 0.564 | 0.564 |
| kT/C, 3.27 pF a side | 0.06 | 0.050 | 0.058 |
| Comparator noise | 0.35 | 1.32 | 1.41 |
| Offset change with common mode | 0.25 | 1.25 | 1.56 |
| Capacitor mismatch, 0.5 % unit sigma | 0.3 | 0.3 (not measured) | 0.3 (not measured) |
| Switch distortion | 0.10 | 0.022 | 0.061 |
| Reference settling | 0.10 | below 0.001 | not separated from leakage |
| Total (mV rms) | 0.79 | 1.93 | 2.20 |
| SNDR | 58.1 dB | 50.3 dB | 49.2 dB |

With the median offset sample at tt the sum is 1.57 mV rms (52.1 dB). Hold leakage at ff is not in the sum. A
review run of a mid-scale conversion at ff and 125 C moved the residue by 1.18 LSB (2.3 mV) at the last decision,
which is enough to lose codes 511 and 512. The comparator's offset change, its noise near ground and the switch's
hold leakage at ff each miss their budget, and together they keep the estimate below the specification's 55 dB.

## Area

Nothing is drawn yet. The capacitors and isolated wells alone take about 0.024 mm2: 1024 unit capacitors at an
assumed 3 um pitch (0.009 mm2), 20 pF of vref decoupling in 26 um squares (0.0135 mm2), the boost capacitors, and
the wells of the switches. The area budget of about 0.035 mm2 (lagless_sar10 architecture, Budgets) includes
routing and the transistors.
