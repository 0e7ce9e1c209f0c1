adc_dc: whole converter on transistors, eight DC inputs from reset release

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
* Reset is released in a low clock half, so cycle 0 of the first conversion starts at the next rising edge.
.param first=343.75n
* inputs change in cycle 14 of the conversion before, after decision 10 is registered
.param change={first - 2*period + 15n}

* INPUTS, differential volts
.param input1=-0.9 input2=-0.64 input3=-0.37 input4=-0.11 input5=0.13 input6=0.39 input7=0.66 input8=0.9

* SUPPLIES
* vddd follows vdda unless a row sets it apart, within the same 1.08 to 1.32 V range.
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
vinp inp_source 0 pwl(0 {0.5+input1/2}
+ {change+1u} {0.5+input1/2} {change+1u+1n} {0.5+input2/2}
+ {change+2u} {0.5+input2/2} {change+2u+1n} {0.5+input3/2}
+ {change+3u} {0.5+input3/2} {change+3u+1n} {0.5+input4/2}
+ {change+4u} {0.5+input4/2} {change+4u+1n} {0.5+input5/2}
+ {change+5u} {0.5+input5/2} {change+5u+1n} {0.5+input6/2}
+ {change+6u} {0.5+input6/2} {change+6u+1n} {0.5+input7/2}
+ {change+7u} {0.5+input7/2} {change+7u+1n} {0.5+input8/2})
vinn inn_source 0 pwl(0 {0.5-input1/2}
+ {change+1u} {0.5-input1/2} {change+1u+1n} {0.5-input2/2}
+ {change+2u} {0.5-input2/2} {change+2u+1n} {0.5-input3/2}
+ {change+3u} {0.5-input3/2} {change+3u+1n} {0.5-input4/2}
+ {change+4u} {0.5-input4/2} {change+4u+1n} {0.5-input5/2}
+ {change+5u} {0.5-input5/2} {change+5u+1n} {0.5-input6/2}
+ {change+6u} {0.5-input6/2} {change+6u+1n} {0.5-input7/2}
+ {change+7u} {0.5-input7/2} {change+7u+1n} {0.5-input8/2})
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
+ v(code1) v(code0) i(vdda) i(vref) v(inp_source) v(inn_source) v(xcore.clkc) v(vddd)
.tran 0.5n 8.4u 0 2n

.control
set num_threads=1
run
set wr_singlescale
wrdata adc_dc_waves.txt v(xcore.sample) v(valid) v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) i(vdda) i(vref) v(inp_source) v(inn_source) v(xcore.clkc) v(vddd)
.endc
.end
