# Switch distortion bench with a 10 ns largest step

The distortion bench (bootstrap_sine) samples a -1 dBFS sine at 484.4 kHz onto two DAC arrays for 64 samples at 1 MS/s, 63.7 us in all. `tran 1n 63.7u` gave no largest step, so ngspice took the 1 ns print step as the largest step, and the 750 ns holds, where the tops sit still, cost as many points as the track phases.

## Change

The largest step is now 10 ns (`tran 1n 63.7u 0 10n`). The edges and the track phases are still resolved by the truncation error, and the record is still put on the 1 ns grid before the held values are read 100 ns into each hold.

## Cost and figures

Before is `/usr/bin/time signoff sim signoff/sar10.toml bootstrap_sine --corner C -j 1` on 94b680f and after the same on 7946ca1. The largest step of 4 ns was run with ngspice alone on the decks that the runner wrote before, so its times leave out the runner's start.

| Corner | thd_dbc before | 4 ns | 10 ns | CPU before (s) | 4 ns (s) | 10 ns (s) |
|---|---|---|---|---|---|---|
| tt | -83.45 | -83.45 | -83.29 | 179.7 | 97.6 | 71.2 |
| ss | -83.64 | | -83.70 | 182.2 | | 71.5 |
| ff | -80.86 | -80.80 | -80.74 | 184.2 | 98.6 | 69.6 |

## Why the resolution serves

The limit is -76 dBc, and the worst corner (ff) has about 4.9 dB of margin. A 10 ns step moves thd_dbc by at most 0.16 dB at the three corners, about 3 % of that margin, and takes about 40 % of the time. A 4 ns step kept thd_dbc within 0.06 dB but took more than half of the time.
