* bootstrap_sine: two sar10_bootstrap switches sampling a -1 dBFS sine onto their DAC arrays

* SUPPLIES
VDDA vdda 0 {vdd}
VREF vref_source 0 {vref}
RREF vref_source vref_filter 10
LREF vref_filter vref 1n

* SAMPLE CLOCK
* Four 62.5 ns cycles of hold charge the boost capacitors before the first track phase.
VCLK clock_source 0 pulse(0 {vdd} 250n 0.5n 0.5n 249.5n 1u)
RCLK clock_source clock_in 100
XCLK sample clock_in vdda 0 sg13g2_buf_4

* INPUT, 0.891 V PEAK DIFFERENTIAL AT 31/64 MHZ
VINP inp_source 0 sin(0.5 0.4455 484.375k 0 0 10)
VINN inn_source 0 sin(0.5 -0.4455 484.375k 0 0 10)
RINP inp_source vinp 1k
RINN inn_source vinn 1k

* SWITCHES
X1 vdda 0 sample vinp topp sar10_bootstrap
X2 vdda 0 sample vinn topn sar10_bootstrap

* DAC ARRAYS, EVERY BIT HELD LOW
XDP topp vref 0 dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0 sar10_cdac
XDN topn vref 0 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 sar10_cdac
XBP8 dp8 0 vdda 0 sg13g2_buf_1
XBP7 dp7 0 vdda 0 sg13g2_buf_1
XBP6 dp6 0 vdda 0 sg13g2_buf_1
XBP5 dp5 0 vdda 0 sg13g2_buf_1
XBP4 dp4 0 vdda 0 sg13g2_buf_1
XBP3 dp3 0 vdda 0 sg13g2_buf_1
XBP2 dp2 0 vdda 0 sg13g2_buf_1
XBP1 dp1 0 vdda 0 sg13g2_buf_1
XBP0 dp0 0 vdda 0 sg13g2_buf_1
XBN8 dn8 0 vdda 0 sg13g2_buf_1
XBN7 dn7 0 vdda 0 sg13g2_buf_1
XBN6 dn6 0 vdda 0 sg13g2_buf_1
XBN5 dn5 0 vdda 0 sg13g2_buf_1
XBN4 dn4 0 vdda 0 sg13g2_buf_1
XBN3 dn3 0 vdda 0 sg13g2_buf_1
XBN2 dn2 0 vdda 0 sg13g2_buf_1
XBN1 dn1 0 vdda 0 sg13g2_buf_1
XBN0 dn0 0 vdda 0 sg13g2_buf_1

.control
set num_threads=1
save v(topp) v(topn) v(sample)
* The holds are quiet, so the largest step is 10 ns, and the track phases are resolved by the truncation error.
tran 1n 63.7u 0 10n

* HELD VALUES
* Each sample is read 100 ns into its hold phase, after the 500 ns falling edge of the first.
* The record is put on the 1 ns grid, so sample k sits at index 600 + 1000 k.
let differential_voltage = v(topp) - v(topn)
linearize differential_voltage
set run = $curplot
let held = vector(64)
let k = 0
while k < 64
  let index = 600 + 1000*k
  let held[k] = differential_voltage[index]
  let k = k + 1
end
setplot new
let sample = vector(64)
let differential = {$run}.held
setscale sample differential
wrdata bootstrap_sine_held.txt differential
.endc

.end
