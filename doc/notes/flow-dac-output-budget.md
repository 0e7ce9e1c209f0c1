# Output budget of the bit drives

The logic's bit outputs (dp, dn) and sample drive kit buffers in the core, and the DAC settles between the rising edge and the comparator clock in the following low half. The comparator clock reaches the comparator through four kit cells after the falling edge (sg13g2_inv_2, sg13g2_lgcp_1, sg13g2_and2_1 and sg13g2_buf_4 into 12 fF), which we timed in OpenSTA at 0.42 ns at the slow corner and 0.18 ns at the fast corner.

## What happened

The first SDC gave the DAC its full 31 ns, counted as the cdac_settle deck counts it (from the input of the bit's kit buffer). With 31.25 ns in the high half and 0.18 ns of comparator-clock delay, the bits had to be out within 0.43 ns of the clock edge at the logic's port. The flow missed that by 0.39 ns at the slow corner before derating. The worst path was clock tree 0.40 ns, clock to Q of sg13g2_dfrbpq_1 0.29 ns and the flow's output buffer 0.13 ns, 0.82 ns in all.

## Cause

The register and its clock tree cannot drive a bit within 0.43 ns of the edge. Even with no output buffer and no tree, clock to Q alone is about 0.3 ns at the slow corner and 0.31 ns with the derate. A 31 ns settling window cannot be kept while the comparator clock follows the falling edge this closely.

## Fix

We gave the bits and sample 1.5 ns (an output delay of 61.0 ns), which leaves the DAC at least 29.9 ns. A scratch copy of the cdac_settle deck that reads the top plate at 29.9 ns instead of 31 ns (`signoff sim` on a scratch configuration, schematic) gave 0.0015, 0.0015 and 0.0298 LSB at tt, ss and ff, against 0.0014, 0.0012 and 0.029 LSB at 31 ns and the dac_settling limit of 0.05 LSB. The residual at ff barely moves, because the top plate has settled by then and what is left comes from leakage. With that budget the slow corner keeps 0.58 ns of setup slack after the 5 % derate.

The dac_settling row itself is still read at 31 ns, as before. A row read at 29.9 ns would match what the core gives the DAC.
