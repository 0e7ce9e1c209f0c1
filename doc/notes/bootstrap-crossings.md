# Bootstrap switch at the crossing corners

The switch's hold, stress and DAC settling benches were run once at each crossing corner of the specification's ranges, outside CI, on the design of the hold and stress notes (follower on the middle node). Each figure comes from `signoff sim benches/crossings.toml BENCH --corner NAME`.

| Corner | Process, supply, temperature, passives | droop_lsb | overstress_mv | Worst device | settle_error_lsb |
|---|---|---|---|---|---|
| ss_cold_high | ss, 1.32 V, -40 C, wcs | 0.020 | 191.5 | MF | 0.0002 |
| ff_hot_low | ff, 1.08 V, 125 C, bcs | 0.236 | 113.5 | MF | 0.028 |
| ss_bcs | ss, 1.08 V, -40 C, bcs | 0.018 | 145.3 | MF | 0.0001 |
| ff_wcs | ff, 1.32 V, 125 C, wcs | 0.179 | 136.1 | MF | 0.024 |

The limits are those of the rows hold_droop (0.05 LSB), device_stress (0 mV) and dac_settling (0.05 LSB). The block works at every crossing: the tops track, hold and settle, and dac_settling is met at all four.

The hold row misses at both hot corners, as it does at ff, and for the same reason. The worst top is the one held at 10 mV with its input left at 16 mV, which leaks through MSWB with vss on its gate and tee near vss. At ff_hot_low the five tops moved by 0.093, 0.020, 0.016, 0.019 and 0.236 LSB (scratch run of the same deck).

The stress row misses everywhere, with MF the worst device as at the three signoff corners, because its drain sits at vdda while tee dips below vss after turn-off (stress note). ss_cold_high reads 191.5 mV, the worst of all corners. It was not taken apart further.
