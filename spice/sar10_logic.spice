.subckt sar10_logic_cosim vddd vss clk rst_n cmp sample clkc_en dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0
+ dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0
+ valid

* INPUT BRIDGES
* Every bridge is referred to node 0, so vss must be the bench ground.
abridge_in [clk rst_n cmp] [clk_d rst_n_d cmp_d] logic_in
.model logic_in adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=50p fall_delay=50p

* LOGIC
* Node order of each list follows the wrapper's vectors from the most significant bit down.
acore [clk_d rst_n_d cmp_d] [sample_d clkc_en_d dp8_d dp7_d dp6_d dp5_d dp4_d dp3_d dp2_d dp1_d
+ dp0_d dn8_d dn7_d dn6_d dn5_d dn4_d dn3_d dn2_d dn1_d dn0_d code9_d code8_d code7_d code6_d
+ code5_d code4_d code3_d code2_d code1_d code0_d valid_d] logic_core
.model logic_core d_cosim simulation="$ROOT/build/cosim/sar10_cosim.so" delay=100p

* OUTPUT BRIDGES
abridge_out [sample_d clkc_en_d dp8_d dp7_d dp6_d dp5_d dp4_d dp3_d dp2_d dp1_d dp0_d dn8_d dn7_d
+ dn6_d dn5_d dn4_d dn3_d dn2_d dn1_d dn0_d code9_d code8_d code7_d code6_d code5_d code4_d code3_d
+ code2_d code1_d code0_d valid_d] [sample_a clkc_en_a dp8_a dp7_a dp6_a dp5_a dp4_a dp3_a dp2_a
+ dp1_a dp0_a dn8_a dn7_a dn6_a dn5_a dn4_a dn3_a dn2_a dn1_a dn0_a code9_a code8_a code7_a code6_a
+ code5_a code4_a code3_a code2_a code1_a code0_a valid_a] logic_out
.model logic_out dac_bridge out_low=0 out_high={vddd} out_undef={vddd/2} t_rise=150p t_fall=150p

* OUTPUT BUFFERS
* A bridge is an ideal source, so every output leaves through a kit cell on vddd.
xbuf_sample sample sample_a vddd vss sg13g2_buf_1
xbuf_clkc_en clkc_en clkc_en_a vddd vss sg13g2_buf_1
xbuf_dp8 dp8 dp8_a vddd vss sg13g2_buf_1
xbuf_dp7 dp7 dp7_a vddd vss sg13g2_buf_1
xbuf_dp6 dp6 dp6_a vddd vss sg13g2_buf_1
xbuf_dp5 dp5 dp5_a vddd vss sg13g2_buf_1
xbuf_dp4 dp4 dp4_a vddd vss sg13g2_buf_1
xbuf_dp3 dp3 dp3_a vddd vss sg13g2_buf_1
xbuf_dp2 dp2 dp2_a vddd vss sg13g2_buf_1
xbuf_dp1 dp1 dp1_a vddd vss sg13g2_buf_1
xbuf_dp0 dp0 dp0_a vddd vss sg13g2_buf_1
xbuf_dn8 dn8 dn8_a vddd vss sg13g2_buf_1
xbuf_dn7 dn7 dn7_a vddd vss sg13g2_buf_1
xbuf_dn6 dn6 dn6_a vddd vss sg13g2_buf_1
xbuf_dn5 dn5 dn5_a vddd vss sg13g2_buf_1
xbuf_dn4 dn4 dn4_a vddd vss sg13g2_buf_1
xbuf_dn3 dn3 dn3_a vddd vss sg13g2_buf_1
xbuf_dn2 dn2 dn2_a vddd vss sg13g2_buf_1
xbuf_dn1 dn1 dn1_a vddd vss sg13g2_buf_1
xbuf_dn0 dn0 dn0_a vddd vss sg13g2_buf_1
xbuf_code9 code9 code9_a vddd vss sg13g2_buf_1
xbuf_code8 code8 code8_a vddd vss sg13g2_buf_1
xbuf_code7 code7 code7_a vddd vss sg13g2_buf_1
xbuf_code6 code6 code6_a vddd vss sg13g2_buf_1
xbuf_code5 code5 code5_a vddd vss sg13g2_buf_1
xbuf_code4 code4 code4_a vddd vss sg13g2_buf_1
xbuf_code3 code3 code3_a vddd vss sg13g2_buf_1
xbuf_code2 code2 code2_a vddd vss sg13g2_buf_1
xbuf_code1 code1 code1_a vddd vss sg13g2_buf_1
xbuf_code0 code0 code0_a vddd vss sg13g2_buf_1
xbuf_valid valid valid_a vddd vss sg13g2_buf_1
.ends sar10_logic_cosim
