* comparator_kickback: top-plate kick during evaluation, comparator on the sampled DAC arrays

* Each side is a 3.27 pF cap_cmim, the size of one DAC array, sampled through the real switch
* (sar10_bootstrap) from a source behind 1 kohm, so the comparator sees the held top plate with the
* switch's off junctions. The 512 unit capacitors of sar10_cdac would make the run ten times longer. The tops are sampled at the levels of a real conversion: decision 1 with
* 0.45 V between the sides, decision 2 at its common mode, and the last decision near 10 mV with 1 mV
* in. The figure is the differential kick averaged over the integration window (clkc at vdd/2 to the
* mean output at 0.1 vdd), which is what the comparator integrates, in LSB of 1.953 mV, worst case.

.param cm2={0.5 - 0.25/1.02}
.param cm10={0.5 - 0.5*(1 - 2**(-9))/1.02}

* The switch's charge injection takes about 6 mV off a top sampled near 0 V, so the last decision's
* sources sit that much higher. The held levels are printed.
.param inject=6m

* SUPPLIES
vdda vdda 0 {vdd}
vss vss 0 0

* SAMPLE AND CLOCK
* Hold to 250 ns so the boost capacitors charge, track to 500 ns, then one evaluation in the low
* half of the next cycle and a reset.
vsample sample_source 0 pulse(0 {vdd} 250n 0.5n 0.5n 249.5n 2u)
rsample sample_source sample_in 100
xsamplebuf sample sample_in vdda vss sg13g2_buf_4
vclk clkin 0 pulse(0 {vdd} 531.25n 200p 200p 31.05n 2u)
xclkbuf clkc clkin vdda vss sg13g2_buf_4
cclk clkc vss 5f

* CASES
* 1 and 2: decision 1, +-0.45 V. 3: decision 2, +0.2 V. 4 and 5: last decision, +-1 mV.
vp1 sp1 0 0.725
vn1 sn1 0 0.275
vp2 sp2 0 0.275
vn2 sn2 0 0.725
vp3 sp3 0 {cm2 + 0.1}
vn3 sn3 0 {cm2 - 0.1}
vp4 sp4 0 {cm10 + inject + 0.5m}
vn4 sn4 0 {cm10 + inject - 0.5m}
vp5 sp5 0 {cm10 + inject - 0.5m}
vn5 sn5 0 {cm10 + inject + 0.5m}

.subckt kickcase sp sn topp topn outp outn vdda vss sample clkc
rp sp inp 1k
rn sn inn 1k
xswp vdda vss sample inp topp sar10_bootstrap
xswn vdda vss sample inn topn sar10_bootstrap
xarrayp topp vss cap_cmim w=46.7u l=46.7u
xarrayn topn vss cap_cmim w=46.7u l=46.7u
* A held top has no DC path, and the operating point at -40 C fails without one. 1 Gohm to its
* own source gives it one and moves the held level by less than 1 uV in the run.
rdcp sp topp 1g
rdcn sn topn 1g
xcmp vdda vss clkc topp topn outp outn sar10_comparator
xlatch vdda vss outp outn q qb sar10_srlatch
xqbuf cmp q vdda vss sg13g2_buf_1
.ends

x1 sp1 sn1 topp1 topn1 outp1 outn1 vdda vss sample clkc kickcase
x2 sp2 sn2 topp2 topn2 outp2 outn2 vdda vss sample clkc kickcase
x3 sp3 sn3 topp3 topn3 outp3 outn3 vdda vss sample clkc kickcase
x4 sp4 sn4 topp4 topn4 outp4 outn4 vdda vss sample clkc kickcase
x5 sp5 sn5 topp5 topn5 outp5 outn5 vdda vss sample clkc kickcase

.control
set num_threads=1
save v(clkc) v(vdda) v(topp1) v(topn1) v(outp1) v(outn1) v(topp2) v(topn2) v(outp2) v(outn2) v(topp3) v(topn3) v(outp3) v(outn3) v(topp4) v(topn4) v(outp4) v(outn4) v(topp5) v(topn5) v(outp5) v(outn5)
tran 20p 590n 0 0.2n

* MEASUREMENTS
let lsb = 2/1024
let half = v(vdda)[0]/2
let tenth = v(vdda)[0]/10
meas tran tclk when v(clkc)=half rise=1
let tbase = tclk - 0.3e-9
let tend = tclk + 31e-9
let tafter = tclk + 50e-9
let kickback_lsb = 0
foreach case 1 2 3 4 5
  let diff = v(topp$case) - v(topn$case)
  let mean_out = (v(outp$case) + v(outn$case))/2
  meas tran held_p find v(topp$case) at=$&tbase
  meas tran held_n find v(topn$case) at=$&tbase
  meas tran base find diff at=$&tbase
  meas tran trip when mean_out=tenth rise=1
  meas tran during avg diff from=$&tclk to=$&trip
  meas tran high max diff from=$&tclk to=$&tend
  meas tran low min diff from=$&tclk to=$&tend
  meas tran after find diff at=$&tafter
  let kick = (during - base)/lsb
  let peak = abs(high - base)
  if abs(low - base) > peak
    let peak = abs(low - base)
  end
  let peak = peak/lsb
  let residual = (after - base)/lsb
  let window_ns = (trip - tclk)*1e9
  echo case $case held $&held_p $&held_n V window $&window_ns ns kick $&kick LSB peak $&peak LSB after reset $&residual LSB
  if abs(kick) > kickback_lsb
    let kickback_lsb = abs(kick)
  end
end
print kickback_lsb
.endc

.end
