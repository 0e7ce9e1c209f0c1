* cdac_settle: top-plate settling of one sar10_cdac as every bit falls in turn, 29.9 ns after each edge

* SUPPLIES
VDDA vdda 0 {vdd}
VREF vref_source 0 {vref}
RREF vref_source vref_filter 10
LREF vref_filter vref 1n

* SAMPLE CLOCK AND INPUT
* The top is sampled at 1.0 V, so all nine bits can fall and it ends near vss.
VCLK clock_source 0 pulse(0 {vdd} 250n 0.5n 0.5n 249.5n 2u)
RCLK clock_source clock_in 100
XCLK sample clock_in vdda 0 sg13g2_buf_4
VIN in_source 0 1.0
RIN in_source vin 1k
X1 vdda 0 sample vin top sar10_bootstrap

* BIT DRIVES
* Bit 8 rises at 600 ns and each lower bit one 62.5 ns cycle later, through kit buffers.
VD8 d8_source 0 pulse(0 {vdd} 600n 0.5n 0.5n 2u 4u)
VD7 d7_source 0 pulse(0 {vdd} 662.5n 0.5n 0.5n 2u 4u)
VD6 d6_source 0 pulse(0 {vdd} 725n 0.5n 0.5n 2u 4u)
VD5 d5_source 0 pulse(0 {vdd} 787.5n 0.5n 0.5n 2u 4u)
VD4 d4_source 0 pulse(0 {vdd} 850n 0.5n 0.5n 2u 4u)
VD3 d3_source 0 pulse(0 {vdd} 912.5n 0.5n 0.5n 2u 4u)
VD2 d2_source 0 pulse(0 {vdd} 975n 0.5n 0.5n 2u 4u)
VD1 d1_source 0 pulse(0 {vdd} 1037.5n 0.5n 0.5n 2u 4u)
VD0 d0_source 0 pulse(0 {vdd} 1100n 0.5n 0.5n 2u 4u)
RD8 d8_source d8_in 100
RD7 d7_source d7_in 100
RD6 d6_source d6_in 100
RD5 d5_source d5_in 100
RD4 d4_source d4_in 100
RD3 d3_source d3_in 100
RD2 d2_source d2_in 100
RD1 d1_source d1_in 100
RD0 d0_source d0_in 100
XB8 d8 d8_in vdda 0 sg13g2_buf_1
XB7 d7 d7_in vdda 0 sg13g2_buf_1
XB6 d6 d6_in vdda 0 sg13g2_buf_1
XB5 d5 d5_in vdda 0 sg13g2_buf_1
XB4 d4 d4_in vdda 0 sg13g2_buf_1
XB3 d3 d3_in vdda 0 sg13g2_buf_1
XB2 d2 d2_in vdda 0 sg13g2_buf_1
XB1 d1 d1_in vdda 0 sg13g2_buf_1
XB0 d0 d0_in vdda 0 sg13g2_buf_1

* ARRAY UNDER TEST
XD top vref 0 d8 d7 d6 d5 d4 d3 d2 d1 d0 sar10_cdac

.control
set num_threads=1
save v(top) v(vref) v(sample)
tran 0.2n 1170n

* ERROR AT 29.9 NS
* The bits leave the logic up to 1.5 ns after the rising edge and the comparator clock rises 0.18 ns or more after the
* falling edge, so the array gets 29.9 ns of the 31 ns half period. Each bit's settled value is taken 60 ns after its
* edge, just before the next bit moves.
let lsb = 2/1024
let worst = 0
let bit = 8
while bit >= 0
  let edge = 600n + (8 - bit)*62.5n
  let early = edge + 29.9n
  let late = edge + 60n
  meas tran at_early find v(top) at=$&early
  meas tran at_60ns find v(top) at=$&late
  let error = abs(at_early - at_60ns) / lsb
  echo bit $&bit top $&at_60ns error_lsb $&error
  if error > worst
    let worst = error
  end
  let bit = bit - 1
end
let settle_error_lsb = worst
print settle_error_lsb
.endc

.end
