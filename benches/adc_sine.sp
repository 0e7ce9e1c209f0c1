adc_sine: whole converter on transistors, short coherent sine record from reset release

.include ../spice/sar10_core.spice
.include ../spice/sar10_logic.spice

.param vref=1.0
* At -40 C the held top plates and the comparator's zero-bias latch nodes have no DC path, and the operating point is
* singular. 1 Tohm to ground from every node gives it one and leaks 1 pA at 1 V, about 0.0001 LSB over a hold.
.option rshunt=1e12
* The logic's code model makes XSPICE cut trtol to 1, which only shrinks the analog steps. trtol 7, as in every block
* bench, reltol 1e-3 and a 2 ns largest step run the converter about three times faster (note on the converter
* bench's time step).
.option xtrtol=7 reltol=1e-3

.param period=62.5n
.param release=332.5n
.param first=343.75n

* INPUT, -1 dBFS
* 31 cycles in 64 conversions keep the record coherent, and the sine starts at the first conversion.
.param conversions=64 cycles=31
.param frequency={cycles/(conversions*16*period)}
.param amplitude={0.5*10**(-1/20)}

* SUPPLIES
.param vddd={vdd}
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vref vref_source 0 {vref}
rref vref_source vref_bond 10
lref vref_bond vref 1n

* CLOCK AND RESET
vclock clock_source 0 pulse(0 {vddd} {period/2} 0.2n 0.2n {period/2-0.2n} {period})
rclock clock_source clock 50
vreset reset_source 0 pwl(0 0 {release} 0 {release+0.2n} {vddd})
rreset reset_source reset 1k

* INPUT SOURCES
vinp inp_source 0 sin(0.5 {amplitude} {frequency} {first})
vinn inn_source 0 sin(0.5 {-amplitude} {frequency} {first})
rinp inp_source inp 1k
rinn inn_source inn 1k

* CONVERTER
xcore vdda vddd vref 0 inp inn clock reset sample_l clkc_en_l
+ dp8_l dp7_l dp6_l dp5_l dp4_l dp3_l dp2_l dp1_l dp0_l
+ dn8_l dn7_l dn6_l dn5_l dn4_l dn3_l dn2_l dn1_l dn0_l
+ clock_buffered reset_buffered cmp sar10_core
xlogic vddd 0 clock_buffered reset_buffered cmp sample_l clkc_en_l
+ dp8_l dp7_l dp6_l dp5_l dp4_l dp3_l dp2_l dp1_l dp0_l
+ dn8_l dn7_l dn6_l dn5_l dn4_l dn3_l dn2_l dn1_l dn0_l
+ code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 valid sar10_logic_cosim

.save v(xcore.sample) v(valid) v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2)
+ v(code1) v(code0)
.tran 0.5n {first + conversions*16*period + 40n} 0 2n

.control
set num_threads=1
run
set wr_singlescale
wrdata adc_sine_waves.txt v(xcore.sample) v(valid) v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
.endc
.end
