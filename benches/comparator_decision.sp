* comparator_decision: 1 mV at both common-mode ends and both polarities, SR latch load

* Decision time is measured from clkc rising through vdd/2 to the winning comparator output
* rising through vdd/2. A wrong decision leaves that crossing missing and voids the run.

.param cm_high=0.5
.param cm_low={0.5 - 0.5*(1 - 2**(-9))/1.02}
.param vin=1m

* SUPPLIES
vdda vdda 0 {vdd}
vss vss 0 0

* CLOCK
* One evaluation from 2 ns, held long enough that a slow decision is still timed. The kit
* buffer shapes the edge as in the core.
vclk clkin 0 pulse(0 {vdd} 2n 200p 200p 50n 100n)
xclkbuf clkc clkin vdda vss sg13g2_buf_4
cclk clkc vss 5f

* INPUTS
* Each case has its own comparator so every decision starts from the same reset.
vhp_p hp_p 0 {cm_high + vin/2}
vhp_n hp_n 0 {cm_high - vin/2}
vhn_p hn_p 0 {cm_high - vin/2}
vhn_n hn_n 0 {cm_high + vin/2}
vlp_p lp_p 0 {cm_low + vin/2}
vlp_n lp_n 0 {cm_low - vin/2}
vln_p ln_p 0 {cm_low - vin/2}
vln_n ln_n 0 {cm_low + vin/2}
rhp_p hp_p inp_hp 100
rhp_n hp_n inn_hp 100
rhn_p hn_p inp_hn 100
rhn_n hn_n inn_hn 100
rlp_p lp_p inp_lp 100
rlp_n lp_n inn_lp 100
rln_p ln_p inp_ln 100
rln_n ln_n inn_ln 100

* DEVICES UNDER TEST
xhp vdda vss clkc inp_hp inn_hp outp_hp outn_hp sar10_comparator
xhn vdda vss clkc inp_hn inn_hn outp_hn outn_hn sar10_comparator
xlp vdda vss clkc inp_lp inn_lp outp_lp outn_lp sar10_comparator
xln vdda vss clkc inp_ln inn_ln outp_ln outn_ln sar10_comparator

* SR LATCH LOADS
xlathp vdda vss outp_hp outn_hp q_hp qb_hp sar10_srlatch
xlathn vdda vss outp_hn outn_hn q_hn qb_hn sar10_srlatch
xlatlp vdda vss outp_lp outn_lp q_lp qb_lp sar10_srlatch
xlatln vdda vss outp_ln outn_ln q_ln qb_ln sar10_srlatch
xqbufhp cmp_hp q_hp vdda vss sg13g2_buf_1
xqbufhn cmp_hn q_hn vdda vss sg13g2_buf_1
xqbuflp cmp_lp q_lp vdda vss sg13g2_buf_1
xqbufln cmp_ln q_ln vdda vss sg13g2_buf_1

.control
set num_threads=1
tran 5p 60n

* MEASUREMENTS
let half = v(vdda)[0]/2
meas tran tclk when v(clkc)=half rise=1
meas tran thp when v(outp_hp)=half rise=1
meas tran thn when v(outn_hn)=half rise=1
meas tran tlp when v(outp_lp)=half rise=1
meas tran tln when v(outn_ln)=half rise=1
let t_cm_high_pos_ns = (thp - tclk)*1e9
let t_cm_high_neg_ns = (thn - tclk)*1e9
let t_cm_low_pos_ns = (tlp - tclk)*1e9
let t_cm_low_neg_ns = (tln - tclk)*1e9
let t_decision_ns = max(max(t_cm_high_pos_ns, t_cm_high_neg_ns), max(t_cm_low_pos_ns, t_cm_low_neg_ns))
echo t_cm_high_pos_ns = $&t_cm_high_pos_ns
echo t_cm_high_neg_ns = $&t_cm_high_neg_ns
echo t_cm_low_pos_ns = $&t_cm_low_pos_ns
echo t_cm_low_neg_ns = $&t_cm_low_neg_ns
echo t_decision_ns = $&t_decision_ns
.endc

.end
