.subckt sar10_core vdda vddd vref vss vinp vinn clk rst_n
+ sample_l clkc_en_l dp8_l dp7_l dp6_l dp5_l dp4_l dp3_l dp2_l dp1_l dp0_l
+ dn8_l dn7_l dn6_l dn5_l dn4_l dn3_l dn2_l dn1_l dn0_l
+ clk_buf rst_n_buf cmp

* CLOCK AND RESET
xclkbuf clk_buf clk vddd vss sg13g2_buf_4
xrstbuf rst_n_buf rst_n vddd vss sg13g2_buf_1

* COMPARATOR CLOCK
* The clock gate's latch is open while clk is high, so clkc_en may only move on rising edges and clkc has no glitch.
* Its latch can power up enabled, so reset also blocks the gated clock directly until the latch has cleared.
xclkinv clk_n clk_buf vddd vss sg13g2_inv_2
xclkgate clkc_gated clk_n clkc_en_l vddd vss sg13g2_lgcp_1
xclkcreset clkc_held clkc_gated rst_n_buf vddd vss sg13g2_and2_1
xclkcbuf clkc clkc_held vddd vss sg13g2_buf_4
xwclkc clkc vss cparasitic c=12f

* SAMPLING CLOCK
xsamplebuf sample sample_l vddd vss sg13g2_buf_4
xwsample sample vss cparasitic c=25f

* BIT DRIVERS
xdp8 dp8 dp8_l vddd vss sg13g2_buf_1
xdp7 dp7 dp7_l vddd vss sg13g2_buf_1
xdp6 dp6 dp6_l vddd vss sg13g2_buf_1
xdp5 dp5 dp5_l vddd vss sg13g2_buf_1
xdp4 dp4 dp4_l vddd vss sg13g2_buf_1
xdp3 dp3 dp3_l vddd vss sg13g2_buf_1
xdp2 dp2 dp2_l vddd vss sg13g2_buf_1
xdp1 dp1 dp1_l vddd vss sg13g2_buf_1
xdp0 dp0 dp0_l vddd vss sg13g2_buf_1
xdn8 dn8 dn8_l vddd vss sg13g2_buf_1
xdn7 dn7 dn7_l vddd vss sg13g2_buf_1
xdn6 dn6 dn6_l vddd vss sg13g2_buf_1
xdn5 dn5 dn5_l vddd vss sg13g2_buf_1
xdn4 dn4 dn4_l vddd vss sg13g2_buf_1
xdn3 dn3 dn3_l vddd vss sg13g2_buf_1
xdn2 dn2 dn2_l vddd vss sg13g2_buf_1
xdn1 dn1 dn1_l vddd vss sg13g2_buf_1
xdn0 dn0 dn0_l vddd vss sg13g2_buf_1

* SAMPLING SWITCHES
xswitchp vdda vss sample vinp topp sar10_bootstrap
xswitchn vdda vss sample vinn topn sar10_bootstrap

* ARRAYS
xdacp topp vref vss dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0 sar10_cdac
xdacn topn vref vss dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 sar10_cdac

* COMPARATOR AND LATCH
xcomparator vdda vss clkc topp topn outp outn sar10_comparator
xlatch vdda vss outp outn decision decision_b sar10_srlatch
xcmpbuf cmp decision vddd vss sg13g2_buf_1
.ends sar10_core
