# lagless_sar10

lagless_sar10 is a 10-bit, 1 MS/s fully differential SAR ADC on IHP SG13G2 (sg13_lv MOS, cap_cmim) for on-die
telemetry beside noisy logic. It samples on the DAC top plates through gate-boosted switches and converts with
monotonic switching, so the array is half the usual size and the comparator's common mode falls from 0.5 V toward
ground during every conversion. The comparator is a PMOS-input StrongARM, whose input pair keeps its headroom down to
ground. Its offset is sized to stay flat over that fall, and this release brings the change down by half but not yet
within the specification's limit. It runs from 1.08 to 1.32 V over -40 to 125 C, takes a 16 MHz clock and a 1.0 V
reference, and has a full scale of 2.0 V peak-to-peak differential.

```
 vinp ─[sar10_bootstrap]─┬─ topp ──────────┐
                         │ [sar10_cdac] p   ├─[sar10_comparator]─[sar10_srlatch]─ cmp ─┐
 vinn ─[sar10_bootstrap]─┼─ topn ──────────┘                                          │
                         │ [sar10_cdac] n                                              │
   sample, dp[8:0], dn[8:0], clkc  ◄──── kit cells ◄──── sar10_logic (SV) ◄────────────┘
                                                              clk, rst_n ─► code[9:0], valid
```

## Results

All figures are from the CI run of commit e3ac1ef on a clean clone (`.ci/run` with an empty HOME, verdicts SIGNOFF
OPEN for `signoff/sar10.toml` and `signoff/sar10_comparator.toml`, exit 0, 81 minutes). A figure is the worst over the
corner's samples or temperature ends. The comparator and SR latch run from their extracted layouts (capacitance
only). The sampling switch, the arrays and the kit cells run from their netlists with junction areas, so signoff
labels these runs as schematic. The model rows come from the real-number model, with parameters that the model bench
measures on those blocks at the same corner and sample.

| Row | Limit | tt | ss | ff | From | Status |
|---|---|---|---|---|---|---|
| sndr, -1 dBFS at 489 kHz, 8 samples | at least 55 dB | 57.67 | 58.01 | 57.25 | model | met |
| dnl, 8 samples | at most 0.8 LSB | 1.00 | 0.96 | 0.91 | model | unmet, open |
| inl, 8 samples | at most 1.0 LSB | 0.80 | 0.66 | 0.81 | model | met |
| sfdr (stretch), 8 samples | at least 70 dB | 66.2 | 67.3 | 66.2 | model | missed, gates nothing |
| model_agreement, eight DC inputs, noise off | at most 1 LSB | 1 | 1 | 1 | model and transistors | met |
| dc_inputs_tt, eight DC inputs after best fit | at most 2 LSB | 0.72 | | | extracted comparator | met |
| dc_inputs, the same at every corner | at most 2 LSB | 0.72 | 0.99 | 0.63 | extracted comparator | met |
| analog_current, vdda and vref, conversions 2 to 8 | at most 40 uA | 17.9 | | | extracted comparator | met |
| offset_vs_cm, 0.05 to 0.5 V, 8 samples | at most 1.0 mV | 1.40 | 1.06 | 1.73 | extracted | unmet, open |
| noise, worse common mode and temperature end | at most 0.5 mV rms | 0.35 | 0.31 | 0.40 | extracted, estimate | met |
| decision_time, 1 mV, -40 and 125 C | at most 8 ns | | 7.36 | | extracted | met |
| kickback (stretch), during integration | at most 0.25 LSB | 2.29 | 1.56 | 2.99 | extracted | missed, gates nothing |
| logic_bench, self-checking bench around the model | 0 failures | 0 | | | logic | met |
| logic_reset, unknown outputs after reset in Icarus | 0 | 0 | | | logic | met |
| setup_slack, hold_slack, slow and fast, 5 % derate | at least 0 ns | 0.58, 0.18 | | | stock OpenROAD flow | met |
| route_violations | 0 | 0 | | | stock OpenROAD flow | met |
| top_plate_gain (own row) | at most 2 % | 0.99 | | | extracted comparator | met |
| reset_clock (own row), clkc while reset is held | at most 0.1 V | 0.00003 | 0.00002 | 0.00006 | extracted comparator | met |
| offset_all_decisions (own row), ten decisions | at most 0.5 mV | 1.67 | 1.32 | 2.01 | extracted | unmet, open |
| switch_distortion (own row), 484.4 kHz | at most -76 dBc | -83.5 | -83.6 | -80.9 | schematic | met |
| hold_droop (own row), 750 ns hold, six tops | at most 0.05 LSB | 0.020 | 0.041 | 0.451 | schematic | unmet at ff, open |
| device_stress (own row), over vdda | at most 0 mV | 120 | 105 | 118 | schematic | unmet, open |
| dac_settling (own row), 29.9 ns | at most 0.05 LSB | 0.0015 | 0.0015 | 0.030 | schematic | met |

The short transistor sine record (`make sine`, 64 conversions at tt without mismatch, outside CI) reads 59.08 dB
SNDR, beside 57.67 to 59.09 dB for the model's eight samples at tt.

In `signoff/sar10_comparator.toml` both drawn cells pass DRC (zero errors) and LVS, and the planted layout fault is
caught. Its decision row is open, because the decision testbench samples through the sampling switch, which is not
drawn yet. The same row is met in `signoff/sar10.toml` on the extracted comparator. Of the planted faults in
`signoff/sar10.toml`, the comparator's tail length fails decision_time, the logic's bit-index slip fails logic_bench
(3219 failures) and the DAC fault (one unit left out of bit 8) fails inl, as they must.

The model's DNL misses at codes 511 and 512, whose edges are set by decisions 1 and 10. Two terms add there: the
comparator's offset change over the ten decision common modes (up to 2 mV), and the comparator's kick against the
arrays' bit pattern at decision 10 (about 0.9 mV at tt without mismatch). Three further sizing attempts on the
comparator did not bring the offset change down (design review case K5), and only a change of its topology, not yet
built, would. The model agrees with the transistors within 1 LSB at every corner because it carries the kick against
the bit pattern, measured at five decision common modes on each array, which moves the transistor converter's codes
by up to 5 LSB and which the best-fit DC rows hide as gain (design review M1 and K1). Every open row is in
`signoff/pending` with its best figure, and `doc/notes/` holds every attempt.

## Layout

The comparator and its SR latch are drawn by short Magic Tcl scripts (`layout/sar10_comparator.tcl`,
`layout/sar10_srlatch.tcl`, with shared procs in `layout/sar10_procs.tcl`). `make` writes their GDS into `build/gds/`.
The comparator's unit sizes and counts are in `xschem/sar10_comparator_sizes.txt`, which the layout script and the
schematic generator both read, and `make` types the schematic out again whenever the table or the generator changes.
Every matched device is a row of separate one-finger units, so the extracted netlist keeps each unit's own mismatch
draw as the schematic does. The input pair and the latch rows are common-centroid between dummies, and three more
dummies fill the centre of the pair row. Each half of a row is the mirror image of the other with the sides exchanged,
and the two tracks of each differential net swap halves in the middle of the cell, so that dp and dn, and outp and
outn, carry the same wiring. The integration capacitors are two rows of eight units over the input pair and the latch
PMOS. Each column holds two units of one net, in the order dn dp dp dn dp dn dn dp, so the two nets are
common-centroid and mirrored in the same way, and each column drops straight onto its own net's track between the rows.

| Cell | Drawn size | Area | Devices |
|---|---|---|---|
| sar10_comparator | 43.20 x 41.79 um | 1805 um2 | 121 transistors in the schematic (9 of them dummies), 16 cap_cmim units |
| sar10_srlatch | 12.00 x 6.93 um | 83 um2 | 16 transistors |

![Drawn comparator](doc/img/sar10_comparator.png)

![Drawn SR latch](doc/img/sar10_srlatch.png)

The pictures are made by `make images` from the GDS that `make` builds.

Both cells pass the kit's DRC with zero errors and match their schematics in LVS, in `signoff/sar10_comparator.toml`
(kind analog, capacitance-only extraction). Magic's own DRC runs as each cell is written, and `make` fails unless its
total in `build/gds/CELL.log` is zero. In `signoff/sar10.toml` both cells carry their layout key, so every
comparator row and the converter bench run on the extracted netlists. Three checks of our own run in `make test`:

| Check | What it measures |
|---|---|
| `make rules`, LU.b | every part of an N+ area outside an N-well lies within 20 um of a substrate tie |
| `make rules`, wide-metal spacing | 0.22 um beside Metal1 wider than 0.3 um, 0.24 um beside Metal2 to 5 wider than 0.39 um over a run above 1 um, 0.6 um where width and run pass 10 um, 5 um on TopMetal2 (wider than 5 um, run above 50 um) |
| `make symmetry` | dp against dn and outp against outn in the extracted comparator within 1 %, and each clock's coupling to dp or dn at most 0.1 fF |

The planted layout fault (`tests/faults/comparator_clock_spine.patch`) runs the clkb spine over the input pair and the
dn and dp tracks between the capacitor rows. DRC and LVS stay clean, and the balance check fails on it.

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
| Magic, netgen, KLayout | PATH; Magic draws the cells and runs its own DRC, netgen and KLayout serve signoff's LVS and DRC |
| numpy, scipy, pytest, the klayout module | PyPI, installed by `make setup` from `python/requirements.txt`; `make test` imports klayout for the rule scripts |
| Icarus Verilog, OpenROAD flow scripts | PATH, and `$FLOW_HOME` (default `/opt/orfs/flow`) for the flow |
| matplotlib | PyPI, only for `doc/plots.py` |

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
`signoff/sar10.toml`. Every ngspice run is one thread, and every number is read by one strict reader
(`sar10_extract.ngspice`).

| Bench | Kind | Prints |
|---|---|---|
| adc_dc | deck with the logic in d_cosim, post script; vddd follows vdda unless a row sets it | each code, max_error_lsb, gain, gain_error_pct, i_analog_ua over conversions 2 to 8, i_idle_analog_ua in reset, clkc_reset_max_v |
| comparator_offset | Python command, one ngspice session a run | offset at 0.05 V, 0.5 V and each decision common mode, offset_change_mv, offset_change_all_mv |
| comparator_noise | Python command, `.noise` along the integration | noise at 0.5 V and at the last decision's common mode, noise_mv (estimate) |
| comparator_decision | deck, top plates sampled on 3.27 pF through the switch; in `signoff/sar10_comparator.toml` the plates are held on 3.27 pF through 1 Gohm without the switch | t_decision_ns, worse of both common-mode ends and polarities, i_comparator_ua |
| comparator_kickback | deck, top plates sampled at a real conversion's levels | kickback_lsb during integration |
| bootstrap_sine | deck, post script | thd_dbc, hd2_dbc, hd3_dbc, sfdr_db |
| bootstrap_hold | deck | droop_lsb, worst of six held tops |
| bootstrap_stress | deck | overstress_mv |
| cdac_settle | deck | settle_error_lsb, 29.9 ns after each bit |
| model | Python command: block runs at the corner and sample, then the model in Verilator | sndr_db, sfdr_db (4096-point coherent sine), dnl_lsb, inl_lsb (ramp code density), each model parameter and the error budget |
| model_agreement | Python command: the adc_dc deck on transistors, then the same block runs and the model with noise off | each pair of codes, max_code_diff_lsb |
| logic | make targets, no corners | reset_unknown_outputs (Icarus), bench_failures (self-checking bench around the model) |
| flow | `flow/run_flow.sh`, no corners | worst_setup_slack_ns, worst_hold_slack_ns, route_violations |

`make datasheet-runs` runs three more benches of `benches/datasheet.toml` at tt, ss and ff for figures that no row
holds: the switch's on-resistance over the input range (`bootstrap_ron`), the comparator's input capacitance in reset
(`comparator_input`) and the comparator's current at ten decisions a microsecond (`comparator_decision`).

The whole of `.ci/run` took 81 minutes on 8 cores in the run of e3ac1ef, above the 30 minutes that CI aims at. The converter configuration's specification rows took 37 minutes and its planted faults 42, most of that the DAC fault, whose inl row reruns 24 model runs, two at a time.

## Model

`model/sar10_model.sv` is the converter as a real-number model for chip simulations, with `rtl/sar10_logic.sv` inside
it unchanged. It reads a parameter file that the `model` bench writes from its own block runs at a corner and
mismatch sample, and it builds in Verilator and in Icarus (`make model`). Its ports, parameters and equations, and
what it leaves out, are in the datasheet's section for integrators.

## Documents

- `doc/datasheet.md`: figures, error budget and curves.
- `doc/design_review.rst`: the review cases and what covers each.
- `doc/notes/`: each design failure met, with its cause and fix.
