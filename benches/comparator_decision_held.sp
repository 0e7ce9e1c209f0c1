* comparator_decision_held: 1 mV at both common-mode ends and both polarities, plates held on the arrays, SR latch load

* Each side is a 3.27 pF cap_cmim, the size of one DAC array, held at its level through 1 Gohm to its
* own source. The sampling switch is off during a decision, so it is left out and only drawn cells
* are simulated. Decision time runs from clkc rising through vdd/2 to the winning output rising
* through vdd/2. A wrong decision leaves that crossing missing and voids the run.

.param cm_high=0.5
.param cm_low={0.5 - 0.5*(1 - 2**(-9))/1.02}
.param vin=1m

* SUPPLIES
* Each comparator has its own vdda source, so that its charge per decision can be read.
vdda vdda 0 {vdd}
vss vss 0 0
vddc_hp vddc_hp 0 {vdd}
vddc_hn vddc_hn 0 {vdd}
vddc_lp vddc_lp 0 {vdd}
vddc_ln vddc_ln 0 {vdd}

* CLOCK
* One evaluation after 31.25 ns of reset, held long enough that a slow decision is still timed, then a reset.
vclk clkin 0 pulse(0 {vdd} 31.25n 200p 200p 40n 2u)
xclkbuf clkc clkin vdda vss sg13g2_buf_4
cclk clkc vss 5f

* CASES
* Each case has its own comparator so every decision starts from the same reset.
vp_hp s_hp_p 0 {cm_high + vin/2}
vn_hp s_hp_n 0 {cm_high - vin/2}
vp_hn s_hn_p 0 {cm_high - vin/2}
vn_hn s_hn_n 0 {cm_high + vin/2}
vp_lp s_lp_p 0 {cm_low + vin/2}
vn_lp s_lp_n 0 {cm_low - vin/2}
vp_ln s_ln_p 0 {cm_low - vin/2}
vn_ln s_ln_n 0 {cm_low + vin/2}

.subckt decisioncase sp sn topp topn outp outn vdda vddc vss clkc
xarrayp topp vss cap_cmim w=46.7u l=46.7u
xarrayn topn vss cap_cmim w=46.7u l=46.7u
* The operating point sets each plate to its source, and 1 Gohm on 3.27 pF moves it by far less than
* 1 uV over the run, so the kick of the evaluation acts on a held plate as in the converter.
rdcp sp topp 1g
rdcn sn topn 1g
xcmp vddc vss clkc topp topn outp outn sar10_comparator
xlatch vdda vss outp outn q qb sar10_srlatch
xqbuf cmp q vdda vss sg13g2_buf_1
.ends

xhp s_hp_p s_hp_n topp_hp topn_hp outp_hp outn_hp vdda vddc_hp vss clkc decisioncase
xhn s_hn_p s_hn_n topp_hn topn_hn outp_hn outn_hn vdda vddc_hn vss clkc decisioncase
xlp s_lp_p s_lp_n topp_lp topn_lp outp_lp outn_lp vdda vddc_lp vss clkc decisioncase
xln s_ln_p s_ln_n topp_ln topn_ln outp_ln outn_ln vdda vddc_ln vss clkc decisioncase

.control
set num_threads=1
save i(vddc_hp) i(vddc_hn) i(vddc_lp) i(vddc_ln) v(clkc) v(vdda) v(topp_hp) v(topn_hp) v(outp_hp) v(outn_hp) v(topp_hn) v(topn_hn) v(outp_hn) v(outn_hn) v(topp_lp) v(topn_lp) v(outp_lp) v(outn_lp) v(topp_ln) v(topn_ln) v(outp_ln) v(outn_ln)
tran 20p 90n 0 0.2n

* MEASUREMENTS
let half = v(vdda)[0]/2
meas tran tclk when v(clkc)=half rise=1
let tbase = tclk - 0.3e-9
meas tran held_lp find v(topp_lp) at=$&tbase
let held_diff = v(topp_hp) - v(topn_hp)
meas tran held_in_high find held_diff at=$&tbase
let held_diff = v(topp_lp) - v(topn_lp)
meas tran held_in_low find held_diff at=$&tbase
meas tran thp when v(outp_hp)=half rise=1
meas tran thn when v(outn_hn)=half rise=1
meas tran tlp when v(outp_lp)=half rise=1
meas tran tln when v(outn_ln)=half rise=1
let held_cm_low_mv = held_lp*1e3
let held_in_high_mv = held_in_high*1e3
let held_in_low_mv = held_in_low*1e3
let t_cm_high_pos_ns = (thp - tclk)*1e9
let t_cm_high_neg_ns = (thn - tclk)*1e9
let t_cm_low_pos_ns = (tlp - tclk)*1e9
let t_cm_low_neg_ns = (tln - tclk)*1e9
let t_decision_ns = max(max(t_cm_high_pos_ns, t_cm_high_neg_ns), max(t_cm_low_pos_ns, t_cm_low_neg_ns))
echo held_cm_low_mv = $&held_cm_low_mv
echo held_in_high_mv = $&held_in_high_mv
echo held_in_low_mv = $&held_in_low_mv
echo t_cm_high_pos_ns = $&t_cm_high_pos_ns
echo t_cm_high_neg_ns = $&t_cm_high_neg_ns
echo t_cm_low_pos_ns = $&t_cm_low_pos_ns
echo t_cm_low_neg_ns = $&t_cm_low_neg_ns
echo t_decision_ns = $&t_decision_ns

* CURRENT AT TEN DECISIONS A MICROSECOND
* The charge drawn from the comparator's own supply over one evaluation and its reset, times 10 MHz.
let i_comparator_ua = 0
foreach case hp hn lp ln
  let supply = -i(vddc_$case)
  meas tran charge integ supply from=25n to=90n
  let current = charge*1e7*1e6
  if current > i_comparator_ua
    let i_comparator_ua = current
  end
end
echo i_comparator_ua = $&i_comparator_ua
.endc

.end
