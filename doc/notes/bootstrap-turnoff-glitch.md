# Bootstrap switch distortion from the middle-node pull-down

## Symptom

The first cut of the series switch gave thd_dbc = -65.5 at tt in bootstrap_sine, against -76 dBc. The held values showed a clean cubic error (about -0.0027 V per V cubed on the differential value) rather than noise or a timing pattern.

## Cause

The pull-down that grounds the middle node of the switch pair (MT) and the pull-down of the boost capacitor's bottom plate (M1) were driven straight from the inverted sample signal. Both turned on within about 100 ps of the falling edge, while the gate was still discharging and both switches still conducted. MT drew charge from the top plate through the vout-side switch, and M1 drew current from vin through M4. The charge taken depended on the input.

## Fix

MT and M1 are now driven by xdis, a copy of the inverted sample signal whose rising edge is delayed by a weak long-channel pull-down into a 5 x 5 um cap_cmim. The delay is 1 to 4 ns over the corners, well after the gate has fallen, and xdis still falls at once when sample rises. The gate discharge devices M7 and M8 were also widened from 1 to 2 um, so the gate falls in about 0.5 ns at ss. thd_dbc at tt then read -91.9 dBc.

The gate discharge was later rebuilt as a three-device stack (M7 at 8 um with its gate on the boost capacitor's top plate, the protection device M10 with its gate at vdda, and M8 at 2 um) to limit the voltage across each device. The note on the protection device's drain-source voltage has that change and its figures. With it thd_dbc reads -89.0, -92.8 and -80.3 dBc at tt, ss and ff.
