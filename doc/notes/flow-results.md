# Logic through the stock OpenROAD flow

The sequencer and SAR register (`rtl/sar10_logic.sv`) go through OpenROAD-flow-scripts on sg13g2_stdcell with the flow's own Makefile. `flow/run_flow.sh` runs it with `flow/config.mk`, times the routed design once at each corner with a 5 % derate and prints the three figures. All output lands in build/flow/.

## Run

The figures below come from `make flow` on commit e2ddef3, which took 68 s of wall time (serial flow, two OpenROAD threads, with other jobs on the machine). Two earlier runs of the same flow and constraints, one of them through `signoff sim` as a command bench with no_corners, gave the same figures in 88 s and about 70 s.

| Corner | Liberty | Worst setup slack | Worst hold slack | Worst setup path | Worst hold path |
|---|---|---|---|---|---|
| slow | sg13g2_stdcell_slow_1p08V_125C | 0.5815 ns | 0.4298 ns | dp[4] register to its output | running to cycle[3] |
| fast | sg13g2_stdcell_fast_1p32V_m40C | 1.1181 ns | 0.1802 ns | dn[5] register to its output | running to cycle[3] |

| Figure | Value | Limit |
|---|---|---|
| worst_setup_slack_ns | 0.5815 | at least 0 |
| worst_hold_slack_ns | 0.1802 | at least 0 |
| route_violations | 0 | at most 0 |

The detailed router reached 0 violations at its fourth iteration (89, 18, 31 and 0), and check_antennas found no pin or net violation. The design holds 191 cells (3250 um2, 35 % of a 9344 um2 core) with 9 clock buffers. The flow's own final report, with both corners loaded and no derate, read 0.625 ns setup and 0.191 ns hold.

## How the figures are made

- The stock flow repairs timing with `CORNERS = slow fast`, a hold margin of 0.1 ns and a setup margin of 0.05 ns.
- `flow/final_timing.tcl` runs in a fresh OpenROAD session for each corner with only that corner's Liberty, reads `6_final.odb`, `6_final.spef` (the flow's RCX extraction) and `flow/sar10_logic.sdc`, propagates the clock and sets `set_timing_derate -early 0.95 -late 1.05` on cells and nets.
- Setup includes recovery, and hold includes removal, on rst_n.
- Route violations are the odb's DRC markers from the router's last iteration. `sar10_flow.reports` also reads the route step's metric `detailedroute__route__drc_errors` and fails when the two disagree, because the flow's DRC report is an empty file both when routing is clean and when it is cut short.
- A failed step, a missing report, or a report without its closing line stops the script with a non-zero exit.

## Settings taken from the kit's known traps

- CTS_CLUSTER_SIZE of 8 and CTS_BUF_DISTANCE of 100, because the fanout limit of 8 also binds the clock tree.
- Routing tracks at 0.48 um across and 0.42 um up on Metal1 to Metal5 (`flow/make_tracks.tcl`), and a global routing layer adjustment of 0.3 (`flow/fastroute.tcl`).
- FILL_CELLS holds only sg13g2_fill_1 and sg13g2_fill_2, with no decap cells.
- Synthesis reads the SystemVerilog through slang (`SYNTH_HDL_FRONTEND = slang`).

The flow's Makefile must be run without `-j`. With `-j 2` it stopped at once with no rule for `2_1_floorplan.sdc`, because two targets of the floorplan step are made by one recipe. The script runs it serially with `NUM_CORES=2`.

## Not run

The flow's `make lvs` fails as installed and was not run. Metal fill (USE_FILL) is off. The SPEF comes from one extraction corner of the flow's RCX rules, so the slow and fast corners differ in their Liberty only, not in their wire parasitics.
