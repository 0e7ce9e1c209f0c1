# Comparator offset moves at low common mode

## What we saw

The offset bench with the kit's mismatch (tt, samples 1 and 2) gave an offset change of 0.76 mV and 3.56 mV over 0.05 to 0.5 V, against the specification's 1.0 mV, and 1.03 mV and 4.77 mV over the ten decision common modes. Both samples drift the same way: the offset is nearly flat from 0.5 V to 0.25 V and grows below 0.13 V (sample 2: -0.91 mV at 0.5 V, -2.06 mV at 0.05 V, -2.32 mV at 10.8 mV).

## Cause

Deliberate single-device shifts on a plain copy of the circuit showed that the latch PMOS pair dominates. A 5 mV threshold shift on one latch PMOS, referred to the input, read 0.9 mV at 0.5 V but 6.7 mV at 10 mV in the first sizing. Its mismatch is divided by the voltage gain that the input pair builds on the integration nodes before the latch PMOS turns on. At low common mode the tail node sits only one |Vgs| above ground, the integration nodes run into it and the input pair leaves saturation before the latch takes over, so that gain collapses towards one. Current-factor mismatch of the pair (1 % gave 0.1 to 0.3 mV of change) and latch NMOS mismatch (5 mV gave 0.03 to 0.2 mV of change) are minor.

## What helped

- Putting the pair's bulk on vdda instead of the tail node. The body effect raises the pair's |Vt| at low common mode, which keeps the tail node, and so the integration nodes' headroom, higher.
- A weaker tail and about 10 fF on each integration node, so the integration is slower than the turn-on of the latch PMOS.
- Latch PMOS of 8u/0.5u, which cuts their threshold sigma to about 1.1 mV.

## Open

The first cut still misses the limit at tt sample 2. The tail was widened again (1u/0.5u) to hold the decision time at ss under 8 ns, which gave back part of the gain at low common mode. Candidates for the next pass are a larger latch PMOS area with the integration capacitors raised to keep the ratio, a lower latch trip point relative to the pair's saturation limit, or a tail sized per corner by a replica. None of these has been run yet.
