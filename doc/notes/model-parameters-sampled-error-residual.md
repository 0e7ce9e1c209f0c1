# Model parameters: sampled-error fit left 0.12 mV unexplained

## What we saw

The first sampled-error testbench drove each switch with two sines in series (0.24 V at 50 kHz and 0.25 V at 0.913 MHz) and fitted the held error against value and slope. The fit left 119 uV rms (p) and 117 uV rms (n) of residual at tt, about 0.06 LSB, which is as large as the terms that the model needs.

## Cause

The plate tracks the source through about 4.9 ns (1 kohm and the switch into the array), so the held value is the source a little earlier. To second order the error is -tau times the slope plus tau squared times the second derivative. The model's form has no term in the second derivative. At 0.913 MHz and 0.25 V the second-derivative term reaches about 0.2 mV, and it does not follow value and slope in the way the fit assumes.

## Fix

The source is now a 489 kHz sine whose amplitude swells from zero to 0.49 V and back over the record, so each instant has the second derivative that a sine at the converter's test frequency has at that value and slope. The fit takes up that part in c1, which is what the model's sine test sees. The residual fell to 22 to 28 uV rms. A slow ramp has no second derivative, so the model's ramp test carries a linear error of up to about 0.1 mV at the ends, a gain term that the best-fit line of INL removes.
