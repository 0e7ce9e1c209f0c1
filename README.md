# lagless_sar10

lagless_sar10 is a 10-bit, 1 MS/s fully differential SAR ADC on IHP SG13G2 (sg13_lv MOS, cap_cmim) for on-die
telemetry beside noisy logic. It samples on the DAC top plates through gate-boosted switches and converts with
monotonic switching, so the array is half the usual size and the comparator's common mode falls from 0.5 V toward
ground during every conversion. The comparator is a PMOS-input StrongARM, whose input pair keeps its headroom down to
ground. Its offset is sized to stay flat over that fall, but the change over the specification's 0.05 to 0.5 V sweep is
out of reach for this comparator, and it still sets the converter's DNL and INL. It runs from 1.08 to 1.32 V over -40 to 125 C, takes a 16 MHz clock and a 1.0 V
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

All figures are from the CI run of commit a7bdb93 on a clean clone (`.ci/run` with an empty HOME, exit 0, verdicts
SIGNOFF OPEN for `signoff/sar10.toml`, 19 of 25 spec items passed, and SIGNOFF PASS for
`signoff/sar10_comparator.toml`). Every figure and fault reading equals that of the run of fd32d3a, and no deck,
netlist or script changed between the two commits. A figure is the worst over the corner's samples or temperature
ends. The comparator and SR latch run from their extracted layouts (capacitance only). The sampling switch, the arrays
and the kit cells run from their netlists with junction areas, so signoff labels these runs as schematic. The model
rows come from the real-number model, with parameters that the model bench measures on those blocks at the same corner
and sample.

| Row | Limit | tt | ss | ff | From | Status |
|---|---|---|---|---|---|---|
| sndr, -1 dBFS at 489 kHz, 8 samples | at least 55 dB | 57.67 | 58.18 | 57.63 | model | met |
| dnl, 8 samples | at most 0.8 LSB | 1.76 | 1.60 | 1.50 | model | unmet, open |
| inl, 8 samples | at most 1.0 LSB | 1.39 | 1.19 | 1.67 | model | unmet, open |
| sfdr (stretch), 8 samples | at least 70 dB | 67.3 | 67.4 | 67.5 | model | missed, gates nothing |
| model_agreement, eight DC inputs, noise off | at most 1 LSB | 1 | 1 | 1 | model and transistors | met |
| dc_inputs_tt, eight DC inputs after best fit | at most 2 LSB | 0.56 | | | extracted comparator | met |
| dc_inputs, the same at every corner | at most 2 LSB | 0.56 | 0.99 | 0.63 | extracted comparator | met |
| analog_current, vdda and vref, conversions 2 to 8 | at most 40 uA | 17.6 | | | extracted comparator | met |
| offset_vs_cm, 0.05 to 0.5 V, 8 samples | at most 1.0 mV | 2.12 | 1.77 | 2.53 | extracted | out of reach, open |
| noise, worse common mode and temperature end | at most 0.5 mV rms | 0.35 | 0.31 | 0.40 | extracted, estimate | met |
| decision_time, 1 mV, -40 and 125 C | at most 8 ns | | 7.37 | | extracted | met |
| kickback (stretch), during integration | at most 0.25 LSB | 2.13 | 1.48 | 3.02 | extracted | missed, gates nothing |
| logic_bench, self-checking bench around the model | 0 failures | 0 | | | logic | met |
| logic_reset, unknown outputs after reset in Icarus | 0 | 0 | | | logic | met |
| setup_slack, hold_slack, slow and fast, 5 % derate | at least 0 ns | 0.58, 0.18 | | | stock OpenROAD flow | met |
| route_violations | 0 | 0 | | | stock OpenROAD flow | met |
| top_plate_gain (own row) | at most 2 % | 0.94 | | | extracted comparator | met |
| reset_clock (own row), clkc while reset is held | at most 0.1 V | 0.000006 | 0.000002 | 0.00003 | extracted comparator | met |
| offset_all_decisions (own row), ten decisions | at most 0.5 mV | 2.48 | 2.13 | 2.93 | extracted | unmet, open |
| dnl_nominal (own row), no mismatch | at most 0.8 LSB | | | 0.57 | model | met |
| supplies_apart_analog_low (own row), vdda 1.08 V, vddd 1.32 V | at most 2 LSB | | 0.48 | 0.39 | extracted comparator | met |
| supplies_apart_analog_high (own row), vdda 1.32 V, vddd 1.08 V | at most 2 LSB | | 1.09 | 0.89 | extracted comparator | met |
| switch_distortion (own row), 484.4 kHz | at most -76 dBc | -83.3 | -83.7 | -80.7 | schematic | met |
| hold_droop (own row), 750 ns hold, six tops | at most 0.05 LSB | 0.020 | 0.041 | 0.451 | schematic | unmet at ff, open |
| device_stress (own row), over vdda | at most 0 mV | 120 | 106 | 118 | schematic | unmet, open |
| dac_settling (own row), 29.9 ns | at most 0.05 LSB | 0.0015 | 0.0015 | 0.030 | schematic | met |

In `signoff/sar10_comparator.toml` both drawn cells pass DRC (zero errors) and LVS, the decision row is met on the
extracted cells with the plates held on the arrays (7.40 ns at ss, -40 C), and the planted layout fault is caught.
Of the planted faults in `signoff/sar10.toml`, the comparator's tail length fails decision_time (23.6 ns), the
logic's bit-index slip fails logic_bench (3219 failures) and the DAC fault (one unit left out of bit 8) fails
dnl_nominal (0.95 LSB), as they must.

The offset change over 0.05 to 0.5 V is out of reach for this comparator. Below about 0.05 V the input pair leaves
saturation before the latch PMOS turn on, so their threshold mismatch reaches the input at about 1 mV/mV, and 1.0 mV
in eight samples at ff would take about five times the area of every matched group and five times the current. The
row keeps its limit and carries three attempts' records in the locked limits (design review N1). signoff reads those
records as files and reports an error on the row, which `signoff/pending` lists as a tool item.

The comparator's new layout (design review N5) changed the order of the devices in its extracted netlist, so every
mismatch sample now draws a different comparator. Sample 8 draws one whose offset moves by 2.1 to 2.9 mV over the ten
decisions, and it sets the worst DNL and INL at every corner. Without it INL would read at most 0.71 LSB, and DNL
1.07 LSB. The DNL row was open before, and the INL row, met on the earlier draws, is now open with it (note on the
linearity rows after the layout change). Both wait on the offset change and the kick against the bit pattern. The short transistor sine record (`make sine`, 64 conversions at tt without mismatch,
outside CI) read 59.08 dB SNDR on the earlier layout and was not run again.

Every open row is in `signoff/pending` with its best figure, and `doc/notes/` holds every attempt.

## CI time

The clean-clone run of a7bdb93 (`time bash .ci/run` with an empty HOME and CI=true, on 8 cores of 2.0 GHz) took 48.5
minutes of wall time and 335.5 CPU minutes (333.4 user and 2.1 system). That is past CI's aim of 30 minutes and its
budget of 160 CPU minutes, and a 2-core machine of the same speed would need about 170 minutes, past CI's 120. The
clean-clone run of fd32d3a, on the same decks and scripts, took 21.1 minutes and 143.6 CPU minutes (142.4 user and 1.2
system), within both. Every bench run of a7bdb93 took 2.0 to 3.1 times as long as the same run of fd32d3a, and
`cdac_settle` at tt through `signoff sim` alone on the idle machine took 12 s against 6 s, so the difference is the
machine, not the work. Both configurations run side by side, and `signoff run` uses every core.

Each bench run is one ngspice thread, so its wall time is its CPU time. The table sums the time from each run's
command file to its last written file in that run's folder, for both runs. The rest is the build, `make test`, the
extraction of the drawn cells and signoff itself.

| Bench or fault | Runs | CPU minutes, fd32d3a | Seconds a run, fd32d3a | CPU minutes, a7bdb93 | Seconds a run, a7bdb93 |
|---|---|---|---|---|---|
| model | 25 | 62.8 | 151 | 140.3 | 337 |
| model_agreement | 3 | 24.7 | 493 | 62.4 | 1248 |
| adc_dc | 7 | 20.6 | 177 | 53.3 | 457 |
| comparator_offset | 24 | 16.9 | 42 | 36.8 | 92 |
| bootstrap_sine | 3 | 3.5 | 71 | 8.8 | 177 |
| comparator_noise | 6 | 2.6 | 26 | 5.6 | 56 |
| comparator_kickback | 3 | 2.3 | 47 | 5.8 | 117 |
| comparator_decision | 2 | 1.2 | 37 | 2.9 | 88 |
| flow | 1 | 1.2 | 75 | 3.1 | 186 |
| bootstrap_stress | 3 | 1.1 | 22 | 2.9 | 58 |
| bootstrap_hold | 3 | 0.9 | 17 | 2.6 | 53 |
| cdac_settle | 3 | 0.3 | 6 | 0.7 | 15 |
| logic | 1 | 0.0 | 1 | 0.0 | 2 |
| fault cdac_missing_unit, on dnl_nominal (one model run at ff) | 1 | 2.0 | 118 | 4.0 | 240 |
| fault comparator_tail_length, on decision_time (ss, both ends) | 2 | 1.1 | 32 | 2.4 | 73 |
| fault logic_bit_index, on logic_bench | 1 | 0.0 | 1 | 0.0 | 2 |
| `signoff/sar10_comparator.toml`, decision_time on held plates (ss, both ends) | 2 | 0.4 | 11 | 0.8 | 24 |

The DAC fault runs on its own row, one model run at ff without mismatch, where the missing unit of bit 8 moves DNL
from 0.57 to 0.95 LSB. At tt the same fault read 0.59 LSB against 0.44 on the earlier layout, inside the limit,
because the comparator's kick against the bit pattern widens codes 511 and 512 there. Before this release the fault
reran all 24 model runs of the inl row, and `.ci/run` took 81 minutes on 8 cores (run of e3ac1ef). The notes on the
converter bench's time step, on the offset bench's tracking window, on the switch benches' steps and on the model's
parameters give each cut with its figures.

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

The simulation takes about 3.5 minutes on three cores on the machine of the run of fd32d3a, because it also runs the
two supply pairs of the rows with vdda and vddd apart at the same corner, each about 200 CPU seconds. On the slower
machine of the run of a7bdb93 each adc_dc run took about 2.6 times as long (CI time).

Run the tests:

```
make test
```

`.ci/run` installs what it uses, builds everything, runs `make test` and then `signoff run` on every configuration in
`signoff/`, side by side.

## Benches

Each bench is a plain ngspice deck or a Python command under `benches/` and `python/sar10_extract/`, named in
`signoff/sar10.toml`. Every ngspice run is one thread, and every number is read by one strict reader
(`sar10_extract.ngspice`).

| Bench | Kind | Prints |
|---|---|---|
| adc_dc | deck with the logic in d_cosim, post script; vddd follows vdda unless a row sets it | each code, max_error_lsb, gain, gain_error_pct, i_analog_ua over conversions 2 to 8, i_idle_analog_ua in reset with both top plates near ground after the operating point, clkc_reset_max_v |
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


## Model

`model/sar10_model.sv` is the converter as a real-number model for chip simulations, with `rtl/sar10_logic.sv` inside
it unchanged. It reads a parameter file that the `model` bench writes from its own block runs at a corner and
mismatch sample, and it builds in Verilator and in Icarus (`make model`). Its ports, parameters and equations, and
what it leaves out, are in the datasheet's section for integrators.

## Documents

- `doc/datasheet.md`: figures, error budget and curves.
- `doc/design_review.rst`: the review cases and what covers each.
- `doc/notes/`: each design failure met, with its cause and fix.
