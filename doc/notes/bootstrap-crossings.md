# Bootstrap switch at the crossing corners

The switch's hold, stress and DAC settling benches were run once at each crossing corner of the specification's ranges, outside CI, on the design of the hold and stress notes (follower on the middle node with about 37 fF on it). Each figure comes from `signoff sim benches/crossings.toml BENCH --corner NAME`.

| Corner | Process, supply, temperature, passives | droop_lsb | overstress_mv | Worst device | settle_error_lsb |
|---|---|---|---|---|---|
| ss_cold_high | ss, 1.32 V, -40 C, wcs | 0.022 | 135.2 | MF | 0.0002 |
| ff_hot_low | ff, 1.08 V, 125 C, bcs | 0.245 | 94.6 | MF | 0.028 |
| ss_bcs | ss, 1.08 V, -40 C, bcs | 0.042 | 103.7 | MF | 0.0010 |
| ff_wcs | ff, 1.32 V, 125 C, wcs | 0.189 | 115.3 | MF | 0.024 |

The limits are those of the rows hold_droop (0.05 LSB), device_stress (0 mV) and dac_settling (0.05 LSB). The block works at every crossing: the tops track, hold and settle, and dac_settling is met at all four.

The hold row misses at both hot corners, as it does at ff, and for the same reason. The worst top is the one held at 10 mV with its input left at 16 mV, which leaks through MSWB with vss on its gate and tee near vss. At ff_hot_low the five tops moved by 0.101, 0.027, 0.026, 0.010 and 0.245 LSB (scratch run of the same deck). ss_bcs is met with little margin (0.042 LSB), as is ss.

The stress row misses everywhere, as at the three signoff corners. ss_cold_high reads 135.2 mV, the worst of all corners, on MF during the dip of tee after turn-off. It was not taken apart further.
