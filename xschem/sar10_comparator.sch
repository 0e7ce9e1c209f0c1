v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PMOS-input StrongARM. clkc high evaluates, clkc low resets outp, outn, dp and dn to vss.} -460 -560 0 0 0.3 0.3 {}
T {clock inverter, sized to flip the tail and resets within one buffer edge} -460 -500 0 0 0.2 0.2 {}
T {tail 1u/0.5u: limits the pair current at low common mode, wide enough for 1 mV in 8 ns at ss with 0.5 V common mode} 60 -500 0 0 0.2 0.2 {}
T {pair 8u/0.5u ng=4: large area for beta matching, bulk on vdda so body effect raises |Vt| at low common mode and keeps the pair saturated} 60 -250 0 0 0.2 0.2 {}
T {latch PMOS 8u/0.5u ng=4, bulk on vdda: with the bulk on its own source the gate charge couples dp into outn and flips the decision at this size} 60 -20 0 0 0.2 0.2 {}
T {latch NMOS 2u/1u: its threshold reaches the input through a gain that falls with common mode, so it gets 10x the first area (3.9 mV sigma pair); longer would miss 8 ns at ss} 60 200 0 0 0.2 0.2 {}
T {reset NMOS 0.5u/0.13u: pull outputs and integration nodes to vss within the low half cycle} 60 420 0 0 0.2 0.2 {}
T {integration caps 2.6u x 2.6u cap_cmim (about 10 fF) set the noise bandwidth and integration time} 760 -250 0 0 0.2 0.2 {}
C {iopin.sym} -440 -440 0 1 {name=p1 lab=vdda}
C {iopin.sym} -440 -400 0 1 {name=p2 lab=vss}
C {ipin.sym} -440 -360 0 0 {name=p3 lab=clkc}
C {ipin.sym} -440 -320 0 0 {name=p4 lab=inp}
C {ipin.sym} -440 -280 0 0 {name=p5 lab=inn}
C {opin.sym} -340 -240 0 0 {name=p6 lab=outp}
C {opin.sym} -340 -200 0 0 {name=p7 lab=outn}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -420 0 0 {name=MCLKP
l=0.13u
w=2u
ng=1
m=1
as=0.68p
ad=0.68p
ps=4.68u
pd=4.68u
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} -280 -450 0 1 {name=l1 lab=vdda}
C {lab_pin.sym} -320 -420 0 0 {name=l2 lab=clkc}
C {lab_pin.sym} -280 -390 0 1 {name=l3 lab=clkb}
C {lab_pin.sym} -280 -420 0 1 {name=l4 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 -320 0 0 {name=MCLKN
l=0.13u
w=1u
ng=1
m=1
as=0.34p
ad=0.34p
ps=2.68u
pd=2.68u
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} -280 -350 0 1 {name=l5 lab=clkb}
C {lab_pin.sym} -320 -320 0 0 {name=l6 lab=clkc}
C {lab_pin.sym} -280 -290 0 1 {name=l7 lab=vss}
C {lab_pin.sym} -280 -320 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -420 0 0 {name=MTAIL
l=0.5u
w=1u
ng=1
m=1
as=0.34p
ad=0.34p
ps=2.68u
pd=2.68u
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 20 -450 0 1 {name=l9 lab=vdda}
C {lab_pin.sym} -20 -420 0 0 {name=l10 lab=clkb}
C {lab_pin.sym} 20 -390 0 1 {name=l11 lab=tail}
C {lab_pin.sym} 20 -420 0 1 {name=l12 lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 -200 0 0 {name=MINP
l=0.5u
w=8u
ng=4
m=1
as=2.12p
ad=1.52p
ps=14.12u
pd=9.52u
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} -80 -230 0 1 {name=l13 lab=tail}
C {lab_pin.sym} -120 -200 0 0 {name=l14 lab=inp}
C {lab_pin.sym} -80 -170 0 1 {name=l15 lab=dn}
C {lab_pin.sym} -80 -200 0 1 {name=l16 lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -200 0 0 {name=MINN
l=0.5u
w=8u
ng=4
m=1
as=2.12p
ad=1.52p
ps=14.12u
pd=9.52u
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 220 -230 0 1 {name=l17 lab=tail}
C {lab_pin.sym} 180 -200 0 0 {name=l18 lab=inn}
C {lab_pin.sym} 220 -170 0 1 {name=l19 lab=dp}
C {lab_pin.sym} 220 -200 0 1 {name=l20 lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 40 0 0 {name=MLATPN
l=0.5u
w=8u
ng=4
m=1
as=2.12p
ad=1.52p
ps=14.12u
pd=9.52u
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} -80 10 0 1 {name=l21 lab=dn}
C {lab_pin.sym} -120 40 0 0 {name=l22 lab=outp}
C {lab_pin.sym} -80 70 0 1 {name=l23 lab=outn}
C {lab_pin.sym} -80 40 0 1 {name=l24 lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 40 0 0 {name=MLATPP
l=0.5u
w=8u
ng=4
m=1
as=2.12p
ad=1.52p
ps=14.12u
pd=9.52u
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 220 10 0 1 {name=l25 lab=dp}
C {lab_pin.sym} 180 40 0 0 {name=l26 lab=outn}
C {lab_pin.sym} 220 70 0 1 {name=l27 lab=outp}
C {lab_pin.sym} 220 40 0 1 {name=l28 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 260 0 0 {name=MLATNN
l=1u
w=2u
ng=1
m=1
as=0.68p
ad=0.68p
ps=4.68u
pd=4.68u
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} -80 230 0 1 {name=l29 lab=outn}
C {lab_pin.sym} -120 260 0 0 {name=l30 lab=outp}
C {lab_pin.sym} -80 290 0 1 {name=l31 lab=vss}
C {lab_pin.sym} -80 260 0 1 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 260 0 0 {name=MLATNP
l=1u
w=2u
ng=1
m=1
as=0.68p
ad=0.68p
ps=4.68u
pd=4.68u
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 220 230 0 1 {name=l33 lab=outp}
C {lab_pin.sym} 180 260 0 0 {name=l34 lab=outn}
C {lab_pin.sym} 220 290 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 220 260 0 1 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 480 0 0 {name=MRSTDN
l=0.13u
w=0.5u
ng=1
m=1
as=0.17p
ad=0.17p
ps=1.68u
pd=1.68u
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} -80 450 0 1 {name=l37 lab=dn}
C {lab_pin.sym} -120 480 0 0 {name=l38 lab=clkb}
C {lab_pin.sym} -80 510 0 1 {name=l39 lab=vss}
C {lab_pin.sym} -80 480 0 1 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 480 0 0 {name=MRSTOUTN
l=0.13u
w=0.5u
ng=1
m=1
as=0.17p
ad=0.17p
ps=1.68u
pd=1.68u
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 120 450 0 1 {name=l41 lab=outn}
C {lab_pin.sym} 80 480 0 0 {name=l42 lab=clkb}
C {lab_pin.sym} 120 510 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 120 480 0 1 {name=l44 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 480 0 0 {name=MRSTOUTP
l=0.13u
w=0.5u
ng=1
m=1
as=0.17p
ad=0.17p
ps=1.68u
pd=1.68u
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 320 450 0 1 {name=l45 lab=outp}
C {lab_pin.sym} 280 480 0 0 {name=l46 lab=clkb}
C {lab_pin.sym} 320 510 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 320 480 0 1 {name=l48 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 480 0 0 {name=MRSTDP
l=0.13u
w=0.5u
ng=1
m=1
as=0.17p
ad=0.17p
ps=1.68u
pd=1.68u
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 520 450 0 1 {name=l49 lab=dp}
C {lab_pin.sym} 480 480 0 0 {name=l50 lab=clkb}
C {lab_pin.sym} 520 510 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 520 480 0 1 {name=l52 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 800 -160 0 0 {name=CINTN
model=cap_cmim
w=2.6e-6
l=2.6e-6
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"
}
C {lab_pin.sym} 800 -190 0 1 {name=l53 lab=dn}
C {lab_pin.sym} 800 -130 0 1 {name=l54 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 950 -160 0 0 {name=CINTP
model=cap_cmim
w=2.6e-6
l=2.6e-6
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"
}
C {lab_pin.sym} 950 -190 0 1 {name=l55 lab=dp}
C {lab_pin.sym} 950 -130 0 1 {name=l56 lab=vss}
