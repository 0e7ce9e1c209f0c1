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

* Monotonic switching keeps one plate high for many cycles, and a high plate puts the most voltage across the
* vout-side device. Two more tops are held at 0.5 V and 1.0 V.
VIN3 in3_source 0 0.5
VIN4 in4_source 0 1.0
RIN3 in3_source vin3 1k
RIN4 in4_source vin4 1k

* An input that rises after the switch opens leaks into a middle node that is not held hard, and lifts it
* towards the top, which flatters a low top. A fifth top is held at 10 mV with its input left at 16 mV.
VIN5 in5_source 0 0.016
RIN5 in5_source vin5 1k

* A top held at 0.25 V leaves the follower holding the middle node only about 60 mV up at ff, so the vout-side
* device leaks most there. The sixth top is held at 0.25 V with its input falling to 0 V after the switch opens.
VIN6 in6_source 0 pwl(0 0.256 505n 0.256 515n 0)
RIN6 in6_source vin6 1k

* SWITCHES AND THEIR ARRAYS
X1 vdda 0 sample vin1 top1 sar10_bootstrap
X2 vdda 0 sample vin2 top2 sar10_bootstrap
X3 vdda 0 sample vin3 top3 sar10_bootstrap
X4 vdda 0 sample vin4 top4 sar10_bootstrap
X5 vdda 0 sample vin5 top5 sar10_bootstrap
X6 vdda 0 sample vin6 top6 sar10_bootstrap
XD1 top1 vref 0 d8 d7 d6 d5 d4 d3 d2 d1 d0 sar10_cdac
XD2 top2 vref 0 d8 d7 d6 d5 d4 d3 d2 d1 d0 sar10_cdac
XD3 top3 vref 0 d8 d7 d6 d5 d4 d3 d2 d1 d0 sar10_cdac
XD4 top4 vref 0 d8 d7 d6 d5 d4 d3 d2 d1 d0 sar10_cdac
XD5 top5 vref 0 d8 d7 d6 d5 d4 d3 d2 d1 d0 sar10_cdac
XD6 top6 vref 0 d8 d7 d6 d5 d4 d3 d2 d1 d0 sar10_cdac
XB8 d8 0 vdda 0 sg13g2_buf_1
XB7 d7 0 vdda 0 sg13g2_buf_1
XB6 d6 0 vdda 0 sg13g2_buf_1
XB5 d5 0 vdda 0 sg13g2_buf_1
XB4 d4 0 vdda 0 sg13g2_buf_1
XB3 d3 0 vdda 0 sg13g2_buf_1
XB2 d2 0 vdda 0 sg13g2_buf_1
XB1 d1 0 vdda 0 sg13g2_buf_1
XB0 d0 0 vdda 0 sg13g2_buf_1

* The operating point of the six held switches fails at tt with the default gmin. A smaller gmin and more
* iterations find it, and leave the droop of the five earlier tops within 0.002 LSB of what they read before.
.option gmin=1e-13 itl1=400

.control
set num_threads=1
save v(top1) v(top2) v(top3) v(top4) v(top5) v(top6) v(sample)
tran 0.5n 1270n

* CHANGE OVER THE HOLD
* The window opens 10 ns after the 500 ns falling edge, once the gates are at vss and the
* middle nodes have left the input, and runs for the whole 750 ns of a hold.
let lsb = 2/1024
let droop_lsb = 0
foreach case 1 2 3 4 5 6
  meas tran held find v(top$case) at=510n
  meas tran high max v(top$case) from=510n to=1260n
  meas tran low min v(top$case) from=510n to=1260n
  let droop = abs(high - held)
  if abs(low - held) > droop
    let droop = abs(low - held)
  end
  let droop = droop / lsb
  echo top $case held at $&held V moves $&droop LSB
  if droop > droop_lsb
    let droop_lsb = droop
  end
end
print droop_lsb
.endc

.end
