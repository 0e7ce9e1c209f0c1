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
