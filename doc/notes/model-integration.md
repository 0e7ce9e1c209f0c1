# Converter model for integration

`model/sar10_model.sv` is a real-number model of the analog core with `rtl/sar10_logic.sv` inside it, unchanged. The
logic drives `sample`, `dp`, `dn` and `clkc_en` as on the chip, and the model answers with the SR latch output `cmp`.
It builds in Verilator and in Icarus, and both give the same codes for the same parameter file and seed (checked on
`tests/cases/model_example.params`, 4096-point sine, seed 3, noise on and off).

## Equations

Each side (p, n) has one held top-plate voltage.

- At the sampling instant (the falling edge of `sample`, from the sequencer or from an asynchronous reset) the plate
  takes `vin + e`, with `e = c0 + c1 x + c2 x^2 + c3 x^3 + (s0 + s1 x + s2 x^2) slope`, `x = vin - 0.5 V` clamped to
  the fit's range of ±0.5 V, and `slope` from a quadratic through the input at the last three clock edges. Here `vin`
  is the side's input (`vinp` or `vinn`) at that instant, as the fit takes the source ahead of the 1 kohm. On a
  differential input the s1 term is the same on both sides and cancels, and s2 is the term that gives the switch's
  third-order dynamic distortion. With noise on, a Gaussian draw of `sqrt(k T / ctop)` is added.
- The plate is `held - sum(step_i over every d_i high) + leaked`, so a rising d lowers it by its step and a falling
  d raises it by the same step.
- While `sample` is low, `leaked` grows at every clock edge by the leakage rate times the time since the last edge.
  The rate is interpolated bilinearly in (top plate, own input) and clamped to the table's grid.
- At each falling clock edge with `clkc_en` high (clkc rising), the comparator input is
  `vp - vn + kick(vp, vn) + rp - rn - offset(cm + (rp + rn) / 2) + n`, where `cm = (vp + vn) / 2`. `rp` and `rn` are
  the rises of the plates during evaluation. Each is `1 / (1 / lift + sum over switched bits of (1 / (lift + c_i) -
  1 / lift))`, where `c_i` is `lift_bit_i + kick_bit_i / 2` on the p plate and `lift_bit_i - kick_bit_i / 2` on
  the n plate, both from the tables of the array whose bit i is at vss (`kick_bit_i` and `lift_bit_i` for the p
  array, `kick_n_bit_i` and `lift_n_bit_i` for the n array). The tables and `lift` are interpolated
  linearly in cm between the decisions of their tables (2, 3, 4, 7 and 10), clamped at both ends, and a bit is held
  at its first entry above the decision where it is first switched. Offset and noise are interpolated linearly in
  the lifted common mode between the `cm_k` points and clamped at both ends, and `n` is a Gaussian draw of that
  rms.
- The decision takes `decision_t0 + decision_tau ln(1 mV / |input|)`. If that is longer than the time left to the
  next rising edge (the last clock period less the time since the last rising edge), or the input is exactly zero,
  `cmp` keeps its previous value, as the SR latch does. Otherwise `cmp` is 1 for a positive input.

The Gaussian draws come from a splitmix64 generator and Box-Muller, seeded from `SEED`, so both simulators draw the
same sequence.

## Ports

| Port | Direction | Type | Function |
|---|---|---|---|
| clk | in | logic | 16 MHz clock, every logic signal changes on its rising edge |
| rst_n | in | logic | asynchronous reset, low for at least four cycles, released in a low clock half |
| vinp, vinn | in | real | differential input in volts, 0.5 V common mode |
| code[9:0] | out | logic | result of the last conversion, updated at the rising edge of cycle 14 |
| valid | out | logic | high from the end of the first complete conversion after release |
| sample | out | logic | high while the switches track (cycles 0 to 3), its falling edge is the sampling instant |

The inputs are read at every clock edge and at the sampling instant. A bench should not change them in the same time
step as a clock edge, because the order of the two events is then up to the simulator. The record testbench sets
each input a quarter period ahead of the edge it is meant for.

## Parameters and plusargs

| Parameter | Plusarg | Default | Function |
|---|---|---|---|
| PARAMETERS | `+parameters=FILE` | `model.params` | parameter file, path relative to the working directory |
| SEED | `+seed=N` | 1 | seed of the kT/C and comparator noise |
| NOISE | `+noise=0` or `+noise=1` | 1 | noise on or off |

A plusarg, where given, overrides the parameter in every instance. The module's time unit is 1 ps, because
`$realtime` comes back in whole time units in Verilator (note on Verilator's whole-unit time).

## Parameter file

The file is read at time 0 and checked strictly. Every one of the 225 names must be given exactly once, each line is
`name value` with one space, the name is `[a-z0-9_]+`, and the value has the exact `%.9e` form (`-1.234567890e-03`).
A blank line, a second space, a carriage return, an unknown or repeated name, a missing name, `nan`, `inf`, a short
form such as `1.0` or a cut exponent stops the simulation with `$fatal`, so the run exits non-zero. A last line
without its newline is accepted when its value is whole. Beyond the format, the model needs the following, and stops
on anything else:

- `cm_1` to `cm_10` strictly falling,
- `leak_vtop_*`, `leak_vin_*` and `kick_v_*` strictly rising,
- `vref`, `ctop_p`, `ctop_n`, `temperature`, `decision_t0` and `decision_tau` positive, `noise_*` not negative,
- every `lift_at_*` above zero, also with any single bit's change of either plate added, unless every bit term is
  zero.

`tests/cases/model_ideal.params` is the ideal converter (steps of vref 2^i / 512, `cm_k = 2^-k`, every error,
offset, noise, leakage, kick and lift zero, decision_t0 and decision_tau 1 fs). `tests/cases/model_example.params` is a non-ideal example
with a 2 % top-plate parasitic, 0.5 % unit mismatch, an offset that rises by 0.66 mV from decision 1 to decision 10,
0.30 to 0.35 mV rms of comparator noise, a sampling pedestal near -1.8 mV, an even slope term of 20 ps/V^2 on each
side, leakage, kick and a lift of 23 to 27 mV without a bit-pattern kick. Its numbers are made up to exercise every
term and are not a corner of the design.

## Record testbench

`make model` builds `build/model/sar10_model_tb` (Verilator) and `build/model/sar10_model_tb.vvp` (Icarus, the same
sources). One run makes one record:

```
build/model/sar10_model_tb +parameters=FILE +mode=sine|ramp|dc +seed=N +noise=0|1 +out=FILE [+inputs=FILE]
```

Reset is held for six cycles and released in a low half. The record starts with the first conversion after release,
and a conversion that ends without `valid` stops the run. The record file has one code a line and ends with
`end MODE COUNT`.

| Mode | Input | Codes | Run time at one thread |
|---|---|---|---|
| sine | 0.8913 V peak differential (-1 dBFS), 2003 cycles in 4096 conversions (489.0 kHz) | 4096 | 0.05 to 0.1 s |
| ramp | -1.04 to +1.04 V differential, linear in time | 139264, about 131 a code | 1.3 to 1.9 s |
| dc | one differential input a line of the inputs file, each set in the low half of cycle 14 of the conversion before | one a line | well under 0.1 s |

The inputs file of the DC mode holds one decimal number a line and nothing else. The run is bounded by a count of
clock cycles, so a logic that never samples stops with `$fatal` and does not hang.

## Python

| Function | Module | Does |
|---|---|---|
| `run_record(parameters, mode, folder, seed, noise, inputs)` | `sar10_model.simulate` | runs one record, raises `SimulationError` on a missing binary, a non-zero exit or a time-out of 120 s |
| `model_figures(parameters, folder, seed, noise)` | `sar10_model.simulate` | sine and ramp records, returns `sndr_db`, `sfdr_db`, `dnl_lsb`, `inl_lsb` and the seconds of each run |
| `dc_codes(parameters, inputs, folder)` | `sar10_model.simulate` | one code for each differential input, noise off unless asked, for model_agreement |
| `read_record(path, mode, count)` | `sar10_model.record` | strict reader, raises on a cut, garbled, short or wrong-mode record |
| `sine_figures(codes)`, `linearity_figures(codes)` | `sar10_model.record` | the figures of one record |

`python3 -m sar10_model.simulate PARAMETERS FOLDER --seed N` runs both records and prints the four figures.

SNDR and SFDR come from the coherent 4096-point FFT without a window, with the DC bin left out. SNDR counts every
other bin as noise and distortion, and SFDR takes the largest bin other than the signal, wherever a harmonic folds.
DNL and INL come from the ramp's code density, codes 0 and 1023 left out. INL is taken against the end-point line
through transitions 1 and 1023. A ramp record that misses either end or has fewer than 32 hits a code on average
raises.

Ideal model, noise off (`python3 -m sar10_model.simulate tests/cases/model_ideal.params build/model/run_ideal
--noise 0`): sndr_db 60.95, sfdr_db 79.9, dnl_lsb 0.006, inl_lsb 0.007.

## Logic bench

`make logic-bench` runs `tb/sar10_logic_tb.sv` in Icarus around the model with the ideal parameter file and noise off,
and prints `bench_failures = N`. The path of the parameter file is relative to the repository, so run it from there or
pass `+parameters=` with a full path. A parameter file that cannot be read stops it with a non-zero exit. `make
model` also builds the same bench in Verilator (`build/model/sar10_logic_tb`), which reads 0 as well but cannot see an
unknown level, so the figure is taken from Icarus.

The bench keeps its own reference of the sequence, driven by the clock and the latch output, and checks every
output of the logic in the middle of each clock half with `!==`, so an unknown level fails as well.

| Check | Counts one failure for |
|---|---|
| sequence | sample, clkc_en, dp or dn against the reference in each half cycle |
| code and valid | each half cycle in which either differs from the reference |
| known answer | each conversion whose decisions differ from the ideal code of its input |
| reset | each output not low half a nanosecond after rst_n falls and in every half cycle while it is low |
| first conversion | a first conversion after release that is not valid at cycle 14 with the code of its own input |

It converts 41 known inputs (both ends, mid-scale, every bit set alone and cleared alone, and four over-range inputs
with both sides beyond the rails, two at each end, each followed by an ordinary input), then asserts reset in both halves of every one of the 16
cycles of a conversion, and judges the first conversion after each of the 34 releases. `tests/test_logic_bench.py`
plants ten slips in a copy of the logic (an off-by-one bit index, valid one cycle early, a missed dn, the code in the
wrong order, the comparator sense inverted, sampling one cycle short, dn never released, valid without reset, a
synchronous register reset, the first conversion discarded) and requires a non-zero count for each.

## What is not modelled

- DAC settling and reference droop, because each step is applied in full at the edge that switches it.
- Kick that stays on the plates after the comparator resets, since the kick enters only its own decision.
- Noise on the decision time, its change with common mode (t0 and tau are taken at the lifted common mode of
  decision 10 and used for every decision), and any memory of the comparator beyond the SR latch.
- A kick of the bit pattern that changes with the plates' difference. The bit-pattern tables are taken with both
  plates at cm_k, where the code edges are.
- Any limit on the held top plate. A side outside 0 to 1.0 V is held as it is, and the code clips because the search
  cannot go further. The sampling-error fit is clamped at its range instead of being extrapolated.
- Supply and temperature other than through the parameter file.
