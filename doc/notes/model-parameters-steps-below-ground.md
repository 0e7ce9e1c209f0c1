# Model parameters: top-plate steps from a plate sampled at 0.5 V

## What we saw

The first steps testbench sampled both plates at 0.5 V and raised bit 8 to bit 0 in turn. Bits 8 to 4 read 0.489, 0.244, 0.109, 0.035 and 0.004 V, and bits 3 to 0 read negative steps of about -10 mV (tt, no mismatch).

## Cause

Each side's steps add up to about 0.98 V with a 1.0 V reference, so a plate sampled at 0.5 V is driven to about -0.48 V once every bit has risen. From bit 6 on the plate is below vss, the switch's junctions and the comparator's input clamp it, and what we read is the clamp and not the array.

## Fix

Both plates are now sampled at 1.0 V, as the DAC settling testbench does, so every bit can fall in turn and the plate ends about 20 mV above vss. The steps then read 0.4889, 0.2445, 0.1222, 0.0611, 0.0306, 0.0153, 0.0076, 0.0038 and 0.0019 V, and the nine add up to 0.9760 V. The first decision's common mode no longer comes from this run. It is the held value of a 0.5 V input, 0.5 V plus the c0 term of the sampled-error fit of each side.
