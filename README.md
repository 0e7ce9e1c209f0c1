# lagless_sar10

lagless_sar10 is a 10-bit, 1 MS/s fully differential SAR ADC on IHP SG13G2 (sg13_lv MOS, cap_cmim) for on-die
telemetry beside noisy logic. It samples on the DAC top plates through gate-boosted switches and converts with
monotonic switching, so the array is half the usual size and the comparator's common mode falls from 0.5 V toward
ground during every conversion. The comparator is a PMOS-input StrongARM, whose input pair keeps its headroom down to
ground. Its offset is meant to stay flat over that fall, which this release does not yet achieve. It runs
from 1.08 to 1.32 V over -40 to 125 C, takes a 16 MHz clock and a 1.0 V reference, and has a full scale of 2.0 V
peak-to-peak differential.

```
 vinp ─[sar10_bootstrap]─┬─ topp ──────────┐
                         │ [sar10_cdac] p   ├─[sar10_comparator]─[sar10_srlatch]─ cmp ─┐
 vinn ─[sar10_bootstrap]─┼─ topn ──────────┘                                          │
                         │ [sar10_cdac] n                                              │
   sample, dp[8:0], dn[8:0], clkc  ◄──── kit cells ◄──── sar10_logic (SV) ◄────────────┘
                                                              clk, rst_n ─► code[9:0], valid
```

## Results

All figures are from the CI run of commit de043e5 on a clean clone (`.ci/run` with an empty HOME, then `signoff run
signoff/sar10.toml`, verdict SIGNOFF OPEN). A figure is the worst over the corner's samples or temperature ends.
"Schematic" means the leaf netlists with junction areas and estimated wire loads, no layout.

| Row | Limit | tt | ss | ff | From | Status |
|---|---|---|---|---|---|---|
| dc_inputs_tt, eight DC inputs after best fit | at most 2 LSB | 0.51 | | | schematic | met |
| dc_inputs, the same at every corner | at most 2 LSB | 0.51 | 0.41 | 0.49 | schematic | met |
| analog_current, vdda and vref | at most 40 uA | 4.25 | | | schematic | met |
| offset_vs_cm, 0.05 to 0.5 V, 8 samples | at most 1.0 mV | 3.32 | 2.80 | 4.36 | schematic | unmet, open |
| noise, worse common mode and temperature end | at most 0.5 mV rms | 1.32 | 1.21 | 1.41 | schematic, estimate | unmet, open |
| decision_time, 1 mV, -40 and 125 C | at most 8 ns | | 7.73 | | schematic | met |
| kickback (stretch) | at most 0.25 LSB | 0.0017 | 0.0001 | 0.0023 | schematic | met |
| sndr, dnl, inl, model_agreement, sfdr (stretch) | 55 dB, 0.8, 1.0, 1 LSB, 70 dB | | | | model | not built |
| logic_bench, logic_reset | 0 | | | | logic bench | not built |
| setup_slack, hold_slack, route_violations | 0 ns, 0 ns, 0 | | | | flow | not built |
| top_plate_gain (own row) | at most 2 % | 1.17 | | | schematic | met |
| offset_all_decisions (own row), ten decisions | at most 0.5 mV | 4.35 | 3.96 | 5.39 | schematic | unmet, open |
| switch_distortion (own row), 484.4 kHz | at most -76 dBc | -89.0 | -92.8 | -80.3 | schematic | met |
| hold_droop (own row), 750 ns hold | at most 0.05 LSB | 0.025 | 0.020 | 6.86 | schematic | unmet, open |
| device_stress (own row), over vdda | at most 0 mV | 135 | 124 | 123 | schematic | unmet, open |
| dac_settling (own row), 31 ns | at most 0.05 LSB | 0.0005 | 0.0001 | 0.17 | schematic | unmet, open |

The planted comparator fault (tail length typed as 5u for 0.5u) fails decision_time, as it must.

The comparator rows are written as extracted figures in the specification, but the comparator and its SR latch are not
drawn yet, so here they run on the schematic. The comparator noise is a `.noise` estimate at the integration point,
integrated over 1/(2 T_int), and not a transient noise run.

The converter works on transistors at all three corners, the first conversion after reset included. The comparator
misses its offset and noise limits, and the sampling switch misses its hold-leakage budget at ff and keeps up to
135 mV of edge overstress. These rows are on the open list in `signoff/pending` with their best figures, and
`doc/notes/` holds every attempt. The model, the logic's own bench and flow, and the comparator layout are not built
yet.

## Interface

The converter is the hand-written `spice/sar10_core.spice` (analog leaves and the kit cells that carry logic into
them) and `rtl/sar10_logic.sv` (sequencer and SAR register).

| Port | Block | Direction | Function |
|---|---|---|---|
| vdda | core | supply | analog supply, 1.08 to 1.32 V |
| vddd | core | supply | supply of the kit cells and the logic |
| vref | core | supply | 1.0 V reference, which supplies the DAC drivers |
| vss | core | supply | ground |
| vinp, vinn | core | in | differential input, 0 to 1.0 V a side, common mode 0.5 V |
| clk | core | in | 16 MHz clock, buffered by a kit cell into `clk_buf` |
| rst_n | core | in | reset, low for at least four cycles, released in a low clock half |
| code[9:0] | logic | out | result, 1023 for the most positive input |
| valid | logic | out | high from the end of the first complete conversion after reset |

A conversion takes 16 cycles. The switches track in cycles 0 to 3, the comparator decides in the low halves of
cycles 4 to 13, code and valid update at the rising edge of cycle 14, and the bottom plates return to vref in cycle
15. The logic drives `clkc_en`, and a kit clock gate in the core turns the inverted clock into the comparator clock.

## Running it

The sign-off tool `signoff` is needed, as installed on the project's machines. Only a `signoff run` whose last line is
`SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means every failure is on the open list in `signoff/pending`.

A fresh machine needs these, all found on PATH or at the default paths below:

| What | Where it is taken from |
|---|---|
| IHP SG13G2 kit | `$PDK_ROOT/ihp-sg13g2`; make defaults `PDK_ROOT` to `/opt/pdk` |
| ngspice 45 with d_cosim | PATH |
| d_cosim generator (`vlnggen`) | ngspice's own script, `/usr/local/share/ngspice/scripts/vlnggen`; set `VLNGGEN` to move it |
| Verilator, xschem | PATH |
| numpy, scipy, pytest | PyPI, installed by `make setup` from `python/requirements.txt` |

Set up, build, and convert eight DC inputs at the typical corner, printing the codes:

```
make setup all && signoff sim signoff/sar10.toml adc_dc --corner tt
```

Run the tests:

```
make test
```

`.ci/run` installs what it uses, builds everything, runs `make test` and then `signoff run` on every configuration in
`signoff/`.

## Benches

Each bench is a plain ngspice deck or a Python command under `benches/` and `python/sar10_extract/`, named in
`signoff/sar10.toml`. The run times are from the CI run above at tt, one ngspice thread a run.

| Bench | Kind | Prints | Time at tt |
|---|---|---|---|
| adc_dc | deck with the logic in d_cosim, post script | each code, max_error_lsb, gain, gain_error_pct, i_analog_ua | 617 s |
| comparator_offset | Python command, one ngspice session a run | offset at 0.05 V, 0.5 V and each decision common mode, offset_change_mv, offset_change_all_mv | 71 s a sample |
| comparator_noise | Python command, `.noise` | noise at 0.5 V and at the last decision's common mode, each T_int, noise_mv (estimate) | 5 s a temperature |
| comparator_decision | deck | t_decision_ns, worse of both common-mode ends and polarities | 25 s at ss (not run at tt) |
| comparator_kickback | deck | kickback_lsb | 7 s |
| bootstrap_sine | deck, post script | thd_dbc, hd2_dbc, hd3_dbc, sfdr_db | 224 s |
| bootstrap_hold | deck | droop_lsb, worst of four held tops | 11 s |
| bootstrap_stress | deck | overstress_mv | 108 s |
| cdac_settle | deck | settle_error_lsb | 8 s |

The whole of `.ci/run` took about 18 minutes on 8 cores, of which `signoff run` took about 15.

## Documents

- `doc/datasheet.md`: figures, error budget and curves.
- `doc/design_review.rst`: the review cases and what covers each.
- `doc/notes/`: each design failure met, with its cause and fix.
