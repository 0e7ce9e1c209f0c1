* comparator_input: input capacitance of the comparator in reset, at both common-mode ends

* SUPPLIES
vdda vdda 0 {vdd}

* CLOCK
* Held low, so the comparator sits in reset with its SR latch as load.
vclk clkin 0 dc 0
xclkbuf clkc clkin vdda 0 sg13g2_buf_4

* INPUTS
* The small signal is on inp alone, so its current reads the capacitance of one input to everything else.
vinp inp 0 dc 0.5 ac 1
vinn inn 0 dc 0.5

* COMPARATOR AND LOAD
xdut vdda 0 clkc inp inn outp outn sar10_comparator
xlatch vdda 0 outp outn q qb sar10_srlatch

.control
set num_threads=1
ac lin 1 1meg 1meg
let cin_reset_0p5_ff = -imag(i(vinp))/(2*pi*1e6)*1e15
print cin_reset_0p5_ff
alter vinp dc=0.05
alter vinn dc=0.05
ac lin 1 1meg 1meg
let cin_reset_0p05_ff = -imag(i(vinp))/(2*pi*1e6)*1e15
print cin_reset_0p05_ff
.endc

.end
