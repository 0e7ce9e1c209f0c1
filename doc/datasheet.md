# lagless_sar10 datasheet

lagless_sar10 is a 10-bit, 1 MS/s fully differential SAR ADC on IHP SG13G2 for on-die telemetry. Two gate-boosted
switches sample the input onto the top plates of two binary cap_cmim arrays of 512 units a side. Monotonic switching
then drops one bottom plate from vref to vss after each decision, so both top plates only fall, and a PMOS-input
StrongARM with a NOR SR latch decides ten times per conversion. The sequencer and SAR register are synthesisable
SystemVerilog.

Every figure below is from the CI run of commit fd32d3a on a clean clone (`signoff run` on both configurations in
`signoff/`), unless it says otherwise. The comparator and its SR latch are drawn and run from their extracted layouts
(capacitance only). The other blocks run from schematic netlists with junction areas. The SNDR, SFDR, DNL and INL
rows come from the real-number model, whose parameters the model bench measures on the blocks at the same corner and
mismatch sample.

## Operating conditions

| Parameter | Value |
|---|---|
| Supplies vdda, vddd | 1.08 to 1.32 V each (1.2 V typical), either at one end while the other is at the other end |
| Reference vref | 1.0 V, fed through 10 ohm and 1 nH on the bench |
| Temperature | -40 to 125 C |
| Clock | 16 MHz, 16 cycles a conversion, 4 of them tracking |
| Input | 0 to 1.0 V a side, common mode 0.5 V, full scale 2.0 V peak-to-peak differential, 1 kohm source |
| Reset | rst_n low for at least four cycles, released in a low clock half |

## Performance

| Parameter | Condition | tt | ss | ff | Unit |
|---|---|---|---|---|---|
| SNDR (model) | -1 dBFS at 489.0 kHz, 4096-point coherent record, worst of 8 mismatch samples | 57.67 | 58.18 | 57.63 | dB |
| SFDR (model) | as above | 67.3 | 67.4 | 67.5 | dB |
| DNL (model) | ramp code density, about 131 hits a code, worst of 8 samples | 1.76 | 1.60 | 1.50 | LSB |
| INL (model) | end-point line, worst of 8 samples | 1.39 | 1.19 | 1.67 | LSB |
| DNL (model) | the same, without mismatch | | | 0.57 | LSB |
| Model against transistors | eight DC inputs, model with noise off, largest code difference | 1 | 1 | 1 | LSB |
| SNDR (transistors) | -1 dBFS at 484.4 kHz, 64 conversions, no mismatch, `make sine` outside CI, earlier layout | 59.08 | | | dB |
| Worst DC error after best-fit offset and gain | eight inputs over ±0.9 V, first conversion after reset included | 0.56 | 0.99 | 0.63 | LSB |
| The same, vdda 1.08 V and vddd 1.32 V | | | 0.48 | 0.39 | LSB |
| The same, vdda 1.32 V and vddd 1.08 V | | | 1.09 | 0.89 | LSB |
| Gain error | codes per volt over the ideal 512 | 0.94 | 1.23 | 1.61 | % |
| Analog current, vdda and vref | 1 MS/s, conversions 2 to 8 | 17.6 | 14.5 | 22.8 | uA |
| Comparator's own current | ten decisions a microsecond, -40 / 125 C | | 13.1 / 15.3 | | uA |
| Idle current in reset | vdda and vref, both top plates near ground (after the bench's operating point) | 0.006 | 0.0006 | 0.44 | uA |
| Comparator offset change, 0.05 to 0.5 V | worst of 8 mismatch samples, extracted | 2.12 | 1.77 | 2.53 | mV |
| Comparator offset change, ten decisions | worst of 8 mismatch samples, extracted | 2.48 | 2.13 | 2.93 | mV |
| Comparator noise (.noise estimate) | last decision's common mode, worse of -40 and 125 C | 0.35 | 0.31 | 0.40 | mV rms |
| Comparator noise (.noise estimate) | 0.5 V common mode, worse of -40 and 125 C | 0.26 | 0.21 | 0.30 | mV rms |
| Decision time, 1 mV | worse common-mode end, -40 / 125 C, extracted | | 7.37 / 6.56 | | ns |
| Kickback during integration | top plates sampled at a conversion's levels, worst decision | 2.13 | 1.48 | 3.02 | LSB |
| Switch distortion | -1 dBFS at 484.4 kHz through 1 kohm, harmonics 2 to 5 | -83.3 | -83.7 | -80.7 | dBc |
| Top-plate droop over the 750 ns hold | worst of six held tops, one of them at 0.25 V | 0.020 | 0.041 | 0.451 | LSB |
| Switch device voltage over vdda | edges included | 120 | 106 | 118 | mV |

The worst DNL and INL come from mismatch sample 8 at every corner, whose comparator offset moves by 2.1 to 2.9 mV
over the ten decisions. The other seven samples read at most 1.07 LSB of DNL and 0.71 LSB of INL (note on the
linearity rows after the layout change).

The comparator takes most of the analog current. At ten decisions a microsecond it draws 16.3 / 18.8 uA at tt,
13.1 / 15.3 uA at ss and 19.8 / 22.9 uA at ff, at -40 / 125 C. The kickback is
worst at decision 1, where 0.45 V lies between the sides, and is 0.007 LSB at the last decision on that bench. In
the converter the kick also follows the array's bit pattern, because the bottom plates answer it through their
drivers, and it reaches several millivolts at the last decisions (design review M1). The model carries that term.

After a supply ramp the top plates float up towards vref, and a reset asserted during use leaves them at the sampled
input, so each sampling switch, off in reset, draws through its middle-node follower a current that rises with its
plate's voltage, and the idle current in reset is then in the microamp range, not the figure in the table.

The measured gain is above 1 because each bit moves the top plate by vref Ci/(C + Cp), so the codes per volt rise by
1 + Cp/C. The measured plate capacitance puts the top-plate parasitic at 2.2 % of the array at tt, and the kick of
the bit pattern takes the measured gain error down to 0.94 %. The comparator's
current above, its input capacitance and the switch's on-resistance come from `make datasheet-runs` on commit
8ce3ab5, outside CI. In reset each comparator input loads its plate with 51 fF at a 0.5 V common mode and 50 fF at
0.05 V (tt, 47.9 to 51.1 fF over the corners). The switch's on-resistance over a 0 to 1 V input, tracking onto one
array's 3.27 pF, is 242 to 299 ohm at tt, 305 to 404 ohm at ss and 253 to 320 ohm at ff.

The offset change over 0.05 to 0.5 V is out of reach for this comparator. Below about 0.05 V the input pair leaves
saturation before the latch PMOS turn on, so their threshold mismatch reaches the input at about 1 mV/mV, and 1.0 mV
in eight samples at ff would take about five times the area of every matched group and five times the current. The
row keeps its limit and is printed unmet with its best figures (design review N1).

![Error after best fit of the eight DC inputs](img/adc_dc_error.png)

![Comparator offset change over the ten decision common modes](img/comparator_offset_cm.png)

![Model spectrum of the tt sample with the lowest SNDR](img/model_spectrum.png)

![Model DNL and INL against code for the same sample](img/model_linearity.png)

The plots and the budget table below are made by `doc/plots.py` from the run folder of the same CI run.

## Error budget

The model bench sums the error sources of its own parameters in quadrature against a -1 dBFS sine (0.630 V rms) and
prints the SNDR that the sum allows beside the model's own. Quantisation is LSB/sqrt(12), kT/C is that of both
measured plate capacitances, the comparator noise is the worst of the ten decisions' estimates, the offset change is
the spread of the ten decisions' offsets over the square root of 12, and the capacitor mismatch is the rms error that
the measured steps add after a best fit of offset and gain. There is no trim, so every offset is untrimmed. The table
takes at each corner the sample whose model SNDR is lowest.

| Source (mV rms) | tt, sample 1 | ss, sample 7 | ff, sample 7 |
|---|---|---|---|
| Quantisation | 0.564 | 0.564 | 0.564 |
| kT/C, both sides | 0.050 | 0.042 | 0.061 |
| Comparator noise, worst decision | 0.302 | 0.241 | 0.401 |
| Offset change over the ten decisions | 0.374 | 0.013 | 0.199 |
| Capacitor mismatch, measured steps | 0.390 | 0.311 | 0.553 |
| Sum, as SNDR (dB) | 57.5 | 59.2 | 56.8 |
| Model SNDR (dB) | 57.7 | 58.2 | 57.6 |

For the sample with the lowest model SNDR the model reads 0.2 and 0.8 dB above the sum at tt and ff, and 1.0 dB
below it at ss. The sum leaves out the comparator's kick against the arrays' bit pattern, and the model's worst SNDR
at tt fell by about 0.9 dB when it took that kick at five decision common modes (note on the bit-pattern kick against
common mode). Over all samples the sum is lowest where the offset change is largest, on sample 8 (55.7 / 56.7 /
54.2 dB at tt / ss / ff), and there the model reads 58.7 / 59.2 / 58.0 dB, because the sum counts the spread of the
offsets in full at every code, while in a conversion each code's edges see only the offsets of the decisions that set
them. Switch distortion (-80.7 dBc worst, 0.06 mV rms) and reference settling are below every line of the table and
are not in the sum. Hold leakage at ff (0.45 LSB over a hold for a top at 0.25 V) is in the model but not in the sum.

## Area

The comparator is drawn at 43.20 x 41.79 um (1805 um2) and the SR latch at 12.00 x 6.93 um (83 um2), as built by
`make` from the layout scripts. Everything else is an estimate, not a drawing. The capacitors and isolated wells alone take about 0.024 mm2: 1024 unit capacitors at an
assumed 3 um pitch (0.009 mm2), 20 pF of vref decoupling in 26 um squares (0.0135 mm2), the boost capacitors, and
the wells of the switches. The area budget of about 0.035 mm2 (lagless_sar10 architecture, Budgets) includes
routing and the transistors. The logic takes 3250 um2 of standard cells (191 cells) in a 9344 um2 core through the
stock flow, as recorded in the note on the flow's results.

## Using the model

`model/sar10_model.sv` is the converter for chip simulations. It holds `rtl/sar10_logic.sv` unchanged, so the
sequence, reset and code timing are those of the chip, and it builds in Verilator (with `--timing`) and in Icarus
(`-g2012`). A parameter file carries one corner and mismatch sample. The `model` bench writes one into its run folder
(`model.params`) from its own block runs, and the format is given in the note on model parameters.

```
sar10_model #(.PARAMETERS("sar10_tt.params"), .SEED(1), .NOISE(1)) adc (
    .clk(clk16), .rst_n(rst_n), .vinp(vinp), .vinn(vinn), .code(code), .valid(valid), .sample(sample));
```

| Port | Direction | Type | Function |
|---|---|---|---|
| clk | in | logic | 16 MHz clock, every output changes on its rising edge |
| rst_n | in | logic | asynchronous reset, low for at least four cycles, released in a low clock half |
| vinp, vinn | in | real | input in volts, 0 to 1.0 V a side around 0.5 V |
| code[9:0] | out | logic | result, updated at the rising edge of cycle 14, 1023 for the most positive input |
| valid | out | logic | high from the end of the first complete conversion after release |
| sample | out | logic | high while the switches track (cycles 0 to 3); its falling edge is the sampling instant |

| Parameter | Plusarg | Default | Function |
|---|---|---|---|
| PARAMETERS | `+parameters=FILE` | `model.params` | parameter file |
| SEED | `+seed=N` | 1 | seed of the kT/C and comparator noise |
| NOISE | `+noise=0` or `1` | 1 | noise on or off |

The inputs are read at each clock edge and at the sampling instant, so a testbench should not change them in the
same time step as a clock edge. The module's time unit is 1 ps, because Verilator returns `$realtime` in whole units.

The model takes the held value of each top plate with the switch's sampled error (a fit against input value and
slope, with an even slope term), kT/C noise from the measured plate capacitance, each bit's measured step, and the
off-switch leakage against plate and input voltage integrated along the hold. The comparator's input is
`vp - vn + kick(vp, vn) + rp - rn - offset(cm + (rp + rn)/2) + noise`, where `rp` and `rn` are the rises of the two
plates during evaluation. Each plate's rise combines every switched bit of either array in its reciprocal, as
admittances add, from that array's own tables measured at the common modes of decisions 2, 3, 4, 7 and 10, and the
offset and noise are looked up at the lifted common mode. The decision time is `t0 + tau ln(1 mV / |input|)`, and a
decision that outlasts the low clock half leaves the SR latch with the previous one.

It does not model DAC settling and reference droop, kick that stays on the plates after reset, a change of decision
time with common mode, or supply and temperature other than through the parameter file.
