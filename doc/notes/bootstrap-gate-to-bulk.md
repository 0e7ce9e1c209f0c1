# Bootstrap switch gate to bulk above vdda in steady tracking

## Problem

bootstrap_stress takes every terminal to the bulk into account. On the first cut the worst device at every corner was M4, gate to bulk, 844 to 868 mV over vdda, for the whole track phase and not at an edge. The boosted gate sits at vin + 0.85 vdda, up to 2.12 V at ff, and M4, MSWA and MSWB had their bulks in the substrate at vss. The same node was the drain of the protection device M7, so its drain junction saw the full level too. No ordering of the edges changes a steady state.

## Fix

The NMOS devices on the boosted nodes sit in isolated p-wells (the kit's isolbox), each with its bulk tied to a node that moves with it:

| Well | Devices | Bulk node | N-well on |
|---|---|---|---|
| DTEE | MSWA, MSWB | tee | vdda |
| DX | M4, M11 | x | vdda |
| DGD1 | M7 | gd1 | g |
| DGD | M10 | gd | vdda |

Gate to bulk is then gate to source or close to it. The n-well of DGD1 first sat on y, because gd1 rises above vdda in track, as the n-wells of M2 and M3 already did. It now sits on g, which is equal to y in track and stays above gd1 through turn-off, so the fall of gd1 no longer couples into y (note on the protection device). With the bulks of the switch pair on tee their threshold no longer rises with vin.

## Cost

MSWB's drain junction now faces tee, which MT pulls from vin to vss after turn-off, so that junction couples a nonlinear charge onto the top plate. With MSWB's bulk put back on vss for a diagnostic run, thd_dbc at tt moved by 2 dB only (from -72.0 to -74.2 dBc, on the design of the time with a slow gate fall), so it is a minor term. Each well adds junction capacitance to its node and about 25 to 80 um2 of area. Layout is not drawn.
