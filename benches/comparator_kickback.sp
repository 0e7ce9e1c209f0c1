* comparator_kickback: differential top-plate disturbance left by one decision and reset

* Each side is a 3.27 pF cap_cmim standing in for the DAC array, sampled through a kit NMOS switch
* that is off before the comparator evaluates. The figure is the change of v(topp) - v(topn) from
* just before the clock edge to after the reset, in LSB of 1.953 mV, worst of both common-mode ends.

.param cm_high=0.5
.param cm_low={0.5 - 0.5*(1 - 2**(-9))/1.02}
.param vin=1m

* SUPPLIES
vdda vdda 0 {vdd}
vss vss 0 0

* SAMPLE AND CLOCK
* Track until 20 ns, evaluate from 30 ns to 45 ns, reset after.
vsample samplein 0 pulse({vdd} 0 20n 200p 200p 100n 200n)
xsamplebuf sample samplein vdda vss sg13g2_buf_4
vclk clkin 0 pulse(0 {vdd} 30n 200p 200p 15n 100n)
xclkbuf clkc clkin vdda vss sg13g2_buf_4
cclk clkc vss 5f

* INPUT SOURCES
vhp hsp 0 {cm_high + vin/2}
vhn hsn 0 {cm_high - vin/2}
vlp lsp 0 {cm_low + vin/2}
vln lsn 0 {cm_low - vin/2}
rhp hsp hswp 1k
rhn hsn hswn 1k
rlp lsp lswp 1k
rln lsn lswn 1k

* SWITCHES AND HELD TOP PLATES
xswhp topp_h sample hswp vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xswhn topn_h sample hswn vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xswlp topp_l sample lswp vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xswln topn_l sample lswn vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xchp topp_h vss cap_cmim w=46.7u l=46.7u
xchn topn_h vss cap_cmim w=46.7u l=46.7u
xclp topp_l vss cap_cmim w=46.7u l=46.7u
xcln topn_l vss cap_cmim w=46.7u l=46.7u

* COMPARATORS AND SR LATCH LOADS
xcmph vdda vss clkc topp_h topn_h outp_h outn_h sar10_comparator
xcmpl vdda vss clkc topp_l topn_l outp_l outn_l sar10_comparator
xlath vdda vss outp_h outn_h q_h qb_h sar10_srlatch
xlatl vdda vss outp_l outn_l q_l qb_l sar10_srlatch
xqbufh cmp_h q_h vdda vss sg13g2_buf_1
xqbufl cmp_l q_l vdda vss sg13g2_buf_1

.control
set num_threads=1
tran 10p 60n

* MEASUREMENTS
let diff_h = v(topp_h) - v(topn_h)
let diff_l = v(topp_l) - v(topn_l)
meas tran before_h find diff_h at=29n
meas tran after_h find diff_h at=58n
meas tran before_l find diff_l at=29n
meas tran after_l find diff_l at=58n
let kickback_cm_high_lsb = abs(after_h - before_h)/1.953e-3
let kickback_cm_low_lsb = abs(after_l - before_l)/1.953e-3
let kickback_lsb = kickback_cm_high_lsb
if kickback_cm_low_lsb > kickback_lsb
  let kickback_lsb = kickback_cm_low_lsb
end
echo kickback_cm_high_lsb = $&kickback_cm_high_lsb
echo kickback_cm_low_lsb = $&kickback_cm_low_lsb
echo kickback_lsb = $&kickback_lsb
.endc

.end
