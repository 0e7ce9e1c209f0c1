# Model parameters: no evaluation with both plates at 1.0 V

## What we saw

In the first kick run at tt, 24 of the 25 grid points gave a kick, and the point with both plates at 1.0 V failed, because the mean output never reached 0.1 vdd within the 16 ns run.

## Cause

With both gates at 1.0 V the PMOS input pair has about 0.2 V of source-gate voltage at tt and less at ss, so the comparator does not evaluate. Such a point never occurs in the converter. The plates start at a common mode of 0.5 V, so vp + vn is never above 1.0 V by more than the sampled error, and every later decision lowers the sum.

## Fix

The kick is measured at the 19 grid points with vp + vn at most 1.25 V. These are every point that a conversion can reach and every corner of a grid cell that a conversion passes through. The other six points (sum 1.5 V and above) touch a reachable cell at one corner at most, where bilinear interpolation gives them no weight. They carry the measured value found by stepping down the diagonal to the nearest measured point, which keeps vp - vn, because the kick follows the difference of the plates.
