# Comparator offset contributors

The offset change with common mode comes from devices whose mismatch reaches the input through a gain that moves with common mode. We find each device group's share with `python/sar10_extract/contributors.py`, which shifts one side of one matched group and bisects the offset with the offset bench's own code (`offset.bisect_offset`, the same testbench and decision reading, 16 steps, no mismatch). The shifts are:

- threshold, 5 mV (a series source in each gate of the group, raising |Vt|),
- length, +2 nm on every unit of the group,
- width, +4 nm on every unit,
- current factor, +5 % (as width, which the kit's factuo scales the same way).

Each referral is the offset moved per unit of shift. It is weighted by the kit's mismatch for one side of the group (sg13g2_moslv_mismatch.lib): threshold 2.2 mV um (PMOS) and 3.9 mV um (NMOS) over the root of the side's gate area, current factor 0.33 % um and 0.5 % um the same way, and the 2 nm length and 4 nm width draws once per instance, so over the root of the unit count. Both sides draw apart, so the sigma of the change between two common modes is sqrt(2) times the difference of the referrals times the side's sigma, summed in power over the kinds.

The run needs the bench runner's environment for its corner, for example at tt, 27 C:

```
SIGNOFF_HEADER=... SIGNOFF_NETLIST=... SIGNOFF_DIR=... SIGNOFF_TEMP=27 SIGNOFF_VDD=1.2 SIGNOFF_CORNER=tt \
  PYTHONPATH=python python3 -m sar10_extract.contributors
```

with the header of the tt corner and the comparator and SR latch netlists of `make netlists`.

## Second pass (as landed)

Threshold and length only, 12 steps, tt. Referrals at 0.5 V, 0.05 V and 10.8 mV.

| Group | Threshold (mV/mV) | Length (mV/nm) | Side sigma | Change sigma, 0.05 to 0.5 V (mV) | Change sigma, 10.8 mV to 0.5 V (mV) |
|---|---|---|---|---|---|
| latch PMOS, 8u/0.5u | 0.102 / 0.969 / 1.268 | 0.039 / 0.190 / 0.234 | 1.10 mV, 2 nm | 1.42 | 1.90 |
| latch NMOS, 2u/1u | -0.117 / -0.291 / -0.357 | -0.024 / -0.073 / -0.093 | 2.76 mV, 2 nm | 0.69 | 0.96 |
| input pair, 8u/0.5u | -1.000 at all three | -0.122 / -0.273 / -0.303 | 1.10 mV, 2 nm | 0.43 | 0.51 |
| root sum | | | | 1.63 | 2.18 |

This agrees with the first table of the design review (latch PMOS 0.104 / 0.971 / 1.270). The latch PMOS carry three quarters of the variance. The input pair's threshold refers one to one at every common mode and moves nothing, but its length draw does move with common mode, because the current-factor error it causes refers through the pair's gm/I, which changes with the tail level.

## Third pass of the unit-device comparator (the schematic)

All four kinds, 16 steps, tt, on the netlist of `xschem/gen_comparator.py` as committed. Referrals at 0.5 V, 0.05 V and 10.8 mV. Side sigmas: pair 0.70 mV, 0.63 nm, 1.26 nm, 0.10 %; latch PMOS 0.55 mV, 0.50 nm, 1.0 nm, 0.08 %; latch NMOS 0.98 mV, 0.50 nm, 1.0 nm, 0.13 %; reset devices 10.8 mV, 2 nm, 4 nm, 1.4 %.

| Group | Threshold (mV/mV) | Length (mV/nm) | Width (mV/nm) | Current factor (mV/%) | Change sigma, 0.05 to 0.5 V (mV) | Change sigma, 10.8 mV to 0.5 V (mV) |
|---|---|---|---|---|---|---|
| input pair, 10 x 2u/0.5u | -1.000 at all three | -0.224 / -0.626 / -0.680 | 0.056 / 0.111 / 0.116 | 1.10 / 2.14 / 2.25 | 0.40 | 0.45 |
| latch PMOS, 16 x 2u/0.5u | 0.164 / 1.024 / 1.189 | 0.091 / 0.530 / 0.608 | 0.004 / -0.004 / -0.006 | 0.08 / -0.07 / -0.10 | 0.74 | 0.88 |
| latch NMOS, 16 x 1u/1u | -0.191 / -0.580 / -0.655 | -0.048 / -0.244 / -0.280 | -0.006 / -0.053 / -0.062 | -0.06 / -0.53 / -0.62 | 0.56 | 0.67 |
| dp reset, 1u/0.13u | 0.000 | 0.004 / 0.007 / 0.007 | 0.001 / 0.003 / 0.003 | 0.01 / 0.03 / 0.03 | 0.03 | 0.03 |
| outp reset, 1u/0.13u | 0.000 | 0.006 / 0.030 / 0.034 | 0.002 / 0.008 / 0.009 | 0.02 / 0.08 / 0.09 | 0.14 | 0.17 |
| root sum | | | | | 1.02 | 1.21 |

The latch PMOS still lead, through their threshold (0.6 mV of the 0.74) and their length draw. The latch NMOS follow, and the input pair's length and current factor move its offset by 0.4 mV sigma although its threshold refers one to one. With a root-sum sigma near 1 mV the worst of eight samples lands near 2 mV, as the offset bench reads (1.71 mV at tt). Halving the sigma by area alone would need four times the latch area again, with the decision time at ss already at 7.1 ns.
