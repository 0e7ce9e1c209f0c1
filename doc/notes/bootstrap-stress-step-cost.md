# Switch stress bench with a 0.2 ns largest step

The stress bench (bootstrap_stress) takes the largest terminal span of every switch device over 3 us of track and hold edges at both ends of the input range. It ran with a largest step of 0.05 ns over the whole run, so the 750 ns holds between the edges cost as many points as the edges themselves.

## Change

The largest step is now 0.2 ns (`tran 0.05n 3u 0 0.2n`). The spans peak on the edges and on the kicks that follow them, where the truncation error keeps the step short.

## Cost and figures

Before is `/usr/bin/time signoff sim signoff/sar10.toml bootstrap_stress --corner C -j 1` on 94b680f and after the same on 7946ca1.

| Corner | overstress_mv before | after | Worst device | CPU before (s) | after (s) |
|---|---|---|---|---|---|
| tt | 119.64 | 119.64 | MF | 82.2 | 23.7 |
| ff | 118.34 | 118.39 | MF | 87.2 | 24.6 |

The largest forward bias of an isolation well read 42.54 mV before and 42.57 mV after at tt.

## Why the resolution serves

The row asks for no span above vdda and misses by about 120 mV, so a tenth of that is 12 mV. The larger step moves the figure by at most 0.05 mV and keeps the same worst device.

## Other switch benches

The hold and DAC settling benches were timed once at tt on 94b680f in the same way and left as they are, because each takes well under a minute.

| Bench | Figure at tt | CPU (s) |
|---|---|---|
| bootstrap_hold | droop_lsb 0.0202 | 32.7 |
| cdac_settle | settle_error_lsb 0.0015 | 9.0 |
