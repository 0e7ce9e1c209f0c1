* bootstrap_hold: top-plate droop through the off switch over the 750 ns hold

* SUPPLIES
VDDA vdda 0 {vdd}
VREF vref_source 0 {vref}
RREF vref_source vref_filter 10
LREF vref_filter vref 1n

* SAMPLE CLOCK
* One track phase from 250 to 500 ns after four cycles of hold, then 750 ns of hold.
VCLK clock_source 0 pulse(0 {vdd} 250n 0.5n 0.5n 249.5n 2u)
RCLK clock_source clock_in 100
XCLK sample clock_in vdda 0 sg13g2_buf_4

* INPUTS
* Both tops hold about 0.01 V, the last decision's common mode. They are sampled from 16 mV
* because charge injection takes about 6 mV off at turn-off. The inputs then move to 0.5 V
* and 1.0 V within 10 ns after the switches open.
VIN1 in1_source 0 pwl(0 0.016 505n 0.016 515n 0.5)
VIN2 in2_source 0 pwl(0 0.016 505n 0.016 515n 1.0)
RIN1 in1_source vin1 1k
RIN2 in2_source vin2 1k

* SWITCHES AND THEIR ARRAYS
X1 vdda 0 sample vin1 top1 sar10_bootstrap
X2 vdda 0 sample vin2 top2 sar10_bootstrap
XD1 top1 vref 0 d8 d7 d6 d5 d4 d3 d2 d1 d0 sar10_cdac
XD2 top2 vref 0 d8 d7 d6 d5 d4 d3 d2 d1 d0 sar10_cdac
XB8 d8 0 vdda 0 sg13g2_buf_1
XB7 d7 0 vdda 0 sg13g2_buf_1
XB6 d6 0 vdda 0 sg13g2_buf_1
XB5 d5 0 vdda 0 sg13g2_buf_1
XB4 d4 0 vdda 0 sg13g2_buf_1
XB3 d3 0 vdda 0 sg13g2_buf_1
XB2 d2 0 vdda 0 sg13g2_buf_1
XB1 d1 0 vdda 0 sg13g2_buf_1
XB0 d0 0 vdda 0 sg13g2_buf_1

.control
set num_threads=1
save v(top1) v(top2) v(sample) v(vin1) v(vin2)
tran 0.5n 1270n

* CHANGE OVER THE HOLD
* The window opens 10 ns after the 500 ns falling edge, once the gates are at vss and the
* middle nodes are grounded, and runs for the whole 750 ns of a hold.
meas tran top1_start find v(top1) at=510n
meas tran top1_high max v(top1) from=510n to=1260n
meas tran top1_low min v(top1) from=510n to=1260n
meas tran top2_start find v(top2) at=510n
meas tran top2_high max v(top2) from=510n to=1260n
meas tran top2_low min v(top2) from=510n to=1260n

let lsb = 2/1024
let droop_mid = abs(top1_high - top1_start)
if abs(top1_low - top1_start) > droop_mid
  let droop_mid = abs(top1_low - top1_start)
end
let droop_high = abs(top2_high - top2_start)
if abs(top2_low - top2_start) > droop_high
  let droop_high = abs(top2_low - top2_start)
end
let droop_mid_lsb = droop_mid / lsb
let droop_high_lsb = droop_high / lsb
let droop_lsb = droop_mid_lsb
if droop_high_lsb > droop_lsb
  let droop_lsb = droop_high_lsb
end
let top_held_v = top1_start
print top_held_v droop_mid_lsb droop_high_lsb droop_lsb
.endc

.end
