sar10_logic_cosim sequence through two resets and five conversions

.param vdd=1.2
.param vddd={vdd}
.lib "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib" mos_tt
.include "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
.include "sar10_logic.spice"

* SUPPLY
Vddd vddd 0 {vdd}

* CLOCK
* Rising edges at 10 ns + k x 62.5 ns
Vclk clk_source 0 PULSE(0 {vdd} 10n 200p 200p 31.05n 62.5n)
Rclk clk_source clk_drive 100
xclk clk clk_drive vddd 0 sg13g2_buf_4

* RESET
* Held over four rising edges at the start and again in the third conversion, released in the low half
Vrst rst_source 0 PWL(0 0 240n 0 240.2n {vdd} 2705.5n {vdd} 2705.7n 0 2992.5n 0 2992.7n {vdd})
Rrst rst_source rst_drive 100
xrst rst_n rst_drive vddd 0 sg13g2_buf_1

* DECISIONS
* Each level is set 40 ns into a cycle and taken by the next rising edge. Conversions carry the
* decisions 1011001011, 0100110100, 1110000111 (cut by reset), 0010111001, 1100011010.
Vcmp cmp_source 0 PWL(0 0 112.5n 0 112.7n {vdd} 175n {vdd} 175.2n 0 237.5n 0 237.7n {vdd}
+ 362.5n {vdd} 362.7n 0 425n 0 425.2n {vdd} 487.5n {vdd} 487.7n 0 550n 0 550.2n {vdd} 612.5n {vdd}
+ 612.7n 0 675n 0 675.2n {vdd} 800n {vdd} 800.2n 0 925n 0 925.2n {vdd} 987.5n {vdd} 987.7n 0 1050n 0
+ 1050.2n {vdd} 1175n {vdd} 1175.2n 0 1300n 0 1300.2n {vdd} 1362.5n {vdd} 1362.7n 0 1425n 0
+ 1425.2n {vdd} 1550n {vdd} 1550.2n 0 1612.5n 0 1612.7n {vdd} 1675n {vdd} 1675.2n 0 1800n 0
+ 1800.2n {vdd} 1925n {vdd} 1925.2n 0 1987.5n 0 1987.7n {vdd} 2050n {vdd} 2050.2n 0 2175n 0
+ 2175.2n {vdd} 2237.5n {vdd} 2237.7n 0 2300n 0 2300.2n {vdd} 2362.5n {vdd} 2362.7n 0 2425n 0
+ 2425.2n {vdd} 2487.5n {vdd} 2487.7n 0 2550n 0 2550.2n {vdd} 2737.5n {vdd} 2737.7n 0 2987.5n 0
+ 2987.7n {vdd} 3112.5n {vdd} 3112.7n 0 3175n 0 3175.2n {vdd} 3300n {vdd} 3300.2n 0 3425n 0
+ 3425.2n {vdd} 3487.5n {vdd} 3487.7n 0 3550n 0 3550.2n {vdd} 3737.5n {vdd} 3737.7n 0 3862.5n 0
+ 3862.7n {vdd} 3925n {vdd} 3925.2n 0 4050n 0 4050.2n {vdd} 4112.5n {vdd} 4112.7n 0)
Rcmp cmp_source cmp_drive 100
xcmp cmp cmp_drive vddd 0 sg13g2_buf_1

* LOGIC
xlogic vddd 0 clk rst_n cmp sample clkc_en dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0
+ dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0
+ valid sar10_logic_cosim

.control
set num_threads=1
set wr_singlescale
save clk rst_n cmp sample clkc_en dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1
+ dn0 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 valid
tran 15.625n 4100n
* Levels on a 15.625 ns grid, which stays at least 5 ns away from every clock edge
linearize
wrdata logic_levels.txt clk rst_n cmp sample clkc_en dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0 dn8 dn7 dn6
+ dn5 dn4 dn3 dn2 dn1 dn0 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 valid
echo "levels written"
quit
.endc

.end
