v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {SAR10 BOOTSTRAPPED SAMPLING SWITCH} -400 -640 0 0 0.5 0.5 {}
T {Track while sample is high. The boost capacitor is recharged between x (vss) and y (vdda)
while sample is low, so reset must hold sample low for four cycles before the first track phase.} -400 -590 0 0 0.3 0.3 {}
C {iopin.sym} -400 -460 0 0 {name=p1 lab=vdda}
C {iopin.sym} -400 -420 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -380 0 0 {name=p3 lab=sample}
C {ipin.sym} -400 -340 0 0 {name=p4 lab=vin}
C {iopin.sym} -400 -300 0 0 {name=p5 lab=vout}
T {BOOST CAPACITOR AND CHARGE PATH} -300 -250 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} -200 0 0 0 {name=CB model=cap_cmim w=14e-6 l=14e-6 spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"}
C {lab_pin.sym} -200 -30 0 0 {name=l1 lab=y}
C {lab_pin.sym} -200 30 0 0 {name=l2 lab=x}
T {296 fF against about 50 fF on the
gate side, so the gate sits about
0.85 vdda above vin} -300 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=M2 l=0.13u w=1u ng=1 model=sg13_lv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 -270 0 1 {name=l3 lab=vdda}
C {lab_pin.sym} -20 -300 0 0 {name=l4 lab=g}
C {lab_pin.sym} 20 -330 0 1 {name=l5 lab=y}
C {lab_pin.sym} 20 -300 0 1 {name=l6 lab=y}
T {recharges y in 750 ns
with margin, well in y} -40 -390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 300 0 0 {name=M1 l=0.13u w=1u ng=1 model=sg13_lv_nmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -180 270 0 1 {name=l7 lab=x}
C {lab_pin.sym} -220 300 0 0 {name=l8 lab=xdis}
C {lab_pin.sym} -180 330 0 1 {name=l9 lab=vss}
C {lab_pin.sym} -180 300 0 1 {name=l10 lab=vss}
T {gated by xdis, so x is pulled
to vss only after g has fallen} -300 350 0 0 0.2 0.2 {}
T {GATE BOOST} 100 -250 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -300 0 0 {name=M3 l=0.13u w=2u ng=1 model=sg13_lv_pmos spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 -270 0 1 {name=l11 lab=g}
C {lab_pin.sym} 180 -300 0 0 {name=l12 lab=p}
C {lab_pin.sym} 220 -330 0 1 {name=l13 lab=y}
C {lab_pin.sym} 220 -300 0 1 {name=l14 lab=y}
T {Kept at 2 um so y and g fall
together at turn-off. A 0.5 um M3
carried 1.38 V at ss.} 160 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -300 0 0 {name=M6 l=0.13u w=0.5u ng=1 model=sg13_lv_pmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 420 -270 0 1 {name=l15 lab=p}
C {lab_pin.sym} 380 -300 0 0 {name=l16 lab=sd}
C {lab_pin.sym} 420 -330 0 1 {name=l17 lab=vdda}
C {lab_pin.sym} 420 -300 0 1 {name=l18 lab=vdda}
T {holds M3 off in hold} 360 -390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M4 l=0.13u w=4u ng=2 model=sg13_lv_nmos spiceprefix=X
as=1.36p ad=0.76p ps=9.36u pd=4.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 -30 0 1 {name=l19 lab=vin}
C {lab_pin.sym} -20 0 0 0 {name=l20 lab=g}
C {lab_pin.sym} 20 30 0 1 {name=l21 lab=x}
C {lab_pin.sym} 20 0 0 1 {name=l22 lab=x}
T {lifts x to vin, in its own isolated
p-well tied to x. 4 um, because at 2 um
x fell 0.1 V below vss at track start
while g was still low} -40 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=M5 l=0.5u w=0.3u ng=1 model=sg13_lv_nmos spiceprefix=X
as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 -30 0 1 {name=l23 lab=p}
C {lab_pin.sym} 180 0 0 0 {name=l24 lab=sd}
C {lab_pin.sym} 220 30 0 1 {name=l25 lab=x}
C {lab_pin.sym} 220 0 0 1 {name=l26 lab=vss}
T {Starts M3 at track. Long and narrow, so g
rises slowly enough for M4 to hold x near
vin. x fell to -0.21 V at ff when M3
started at once.} 160 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 150 0 0 {name=M11 l=0.13u w=0.5u ng=1 model=sg13_lv_nmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 120 0 1 {name=l27 lab=p}
C {lab_pin.sym} 180 150 0 0 {name=l28 lab=g}
C {lab_pin.sym} 220 180 0 1 {name=l29 lab=x}
C {lab_pin.sym} 220 150 0 1 {name=l30 lab=x}
T {Ties p to x for the whole track
phase. Gated by g, so p reaches x
also at vin = 1.0 V and ss, where M5
alone left p 0.13 V low. Well of M4.} 160 210 0 0 0.2 0.2 {}
T {GATE DISCHARGE} 350 150 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 300 0 0 {name=M7 l=0.13u w=8u ng=4 model=sg13_lv_nmos spiceprefix=X
as=2.12p ad=1.52p ps=14.12u pd=9.52u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 420 270 0 1 {name=l31 lab=g}
C {lab_pin.sym} 380 300 0 0 {name=l32 lab=y}
C {lab_pin.sym} 420 330 0 1 {name=l33 lab=gd1}
C {lab_pin.sym} 420 300 0 1 {name=l34 lab=gd1}
T {Gate on y, so it conducts as a diode from g
and its drain-source voltage stays near a
threshold while g falls from vin + 0.85 vdda.
Own well at gd1, whose n-well sits on y
because gd1 rises above vdda in track.} 360 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 500 0 0 {name=M10 l=0.13u w=8u ng=4 model=sg13_lv_nmos spiceprefix=X
as=2.12p ad=1.52p ps=14.12u pd=9.52u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 420 470 0 1 {name=l35 lab=gd1}
C {lab_pin.sym} 380 500 0 0 {name=l36 lab=vdda}
C {lab_pin.sym} 420 530 0 1 {name=l37 lab=gd}
C {lab_pin.sym} 420 500 0 1 {name=l38 lab=gd}
T {Protection device, gate at vdda. Four times
the width of M8, so its source stays near
vdda - Vth and it sees about g - vdda.
Own well at gd.} 360 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 700 0 0 {name=M8 l=0.13u w=2u ng=1 model=sg13_lv_nmos spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 420 670 0 1 {name=l39 lab=gd}
C {lab_pin.sym} 380 700 0 0 {name=l40 lab=dis}
C {lab_pin.sym} 420 730 0 1 {name=l41 lab=vss}
C {lab_pin.sym} 420 700 0 1 {name=l42 lab=vss}
T {Kept at 2 um for a fast gate fall. At 0.5 um
g fell in 0.8 ns at ss and the sine test
lost 20 dB of THD at tt. Driven by dis, one
gate after sd, so sd is already low when
the fall drags x below vss.} 360 750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -300 0 0 {name=M9 l=0.13u w=0.5u ng=1 model=sg13_lv_pmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 620 -270 0 1 {name=l43 lab=gd}
C {lab_pin.sym} 580 -300 0 0 {name=l44 lab=sampleb}
C {lab_pin.sym} 620 -330 0 1 {name=l45 lab=vdda}
C {lab_pin.sym} 620 -300 0 1 {name=l46 lab=vdda}
T {Holds gd at vdda in track, so M10
is off and sees only gd1 - vdda.} 560 -410 0 0 0.2 0.2 {}
T {SWITCH} 650 -150 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MSWA l=0.13u w=12u ng=6 model=sg13_lv_nmos spiceprefix=X
as=2.88p ad=2.28p ps=18.88u pd=14.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 820 -30 0 1 {name=l47 lab=vin}
C {lab_pin.sym} 780 0 0 0 {name=l48 lab=g}
C {lab_pin.sym} 820 30 0 1 {name=l49 lab=tee}
C {lab_pin.sym} 820 0 0 1 {name=l50 lab=tee}
T {Two in series with a middle node tee that
follows the top plate in hold. MSWB leaks
in proportion to its width, so it is 4 um and
MSWA 12 um, which keeps the pair below 400 ohm
at ss over 0..1 V. Both in one isolated p-well
tied to tee, so the boosted gate never sees
the substrate.} 760 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 200 0 0 {name=MSWB l=0.13u w=4u ng=2 model=sg13_lv_nmos spiceprefix=X
as=1.36p ad=0.76p ps=9.36u pd=4.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 820 170 0 1 {name=l51 lab=vout}
C {lab_pin.sym} 780 200 0 0 {name=l52 lab=g}
C {lab_pin.sym} 820 230 0 1 {name=l53 lab=tee}
C {lab_pin.sym} 820 200 0 1 {name=l54 lab=tee}
T {inner strips on vout} 760 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 200 0 0 {name=MT l=6u w=0.15u ng=1 model=sg13_lv_nmos spiceprefix=X
as=0.051p ad=0.051p ps=0.98u pd=0.98u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1020 170 0 1 {name=l55 lab=tee}
C {lab_pin.sym} 980 200 0 0 {name=l56 lab=xdis}
C {lab_pin.sym} 1020 230 0 1 {name=l57 lab=vss}
C {lab_pin.sym} 1020 200 0 1 {name=l58 lab=vss}
T {Weak sink for the follower, gated late,
after both switches are off. It takes the
leakage of MSWA from vin (about 50 nA at ff)
and keeps tee near vss under a low top.
A 0.15/3 um sink with 54 fF on tee gave
-75.5 dBc in the sine test at ff.} 960 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 200 0 0 {name=MF l=0.13u w=1u ng=1 model=sg13_lv_nmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1220 170 0 1 {name=l121 lab=vdda}
C {lab_pin.sym} 1180 200 0 0 {name=l122 lab=vout}
C {lab_pin.sym} 1220 230 0 1 {name=l123 lab=tee}
C {lab_pin.sym} 1220 200 0 1 {name=l124 lab=vss}
T {Follower from the top plate. In hold tee
sits a threshold below a high top, so MSWB
has its gate well below its source. It is
off in track, where tee equals vout. Its
drain at vdda faces tee 0.15 V below vss
for a few ns after turn-off (stress note).} 1160 250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1400 200 0 0 {name=CT model=cap_cmim w=5e-6 l=5e-6 spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"}
C {lab_pin.sym} 1400 170 0 0 {name=l125 lab=tee}
C {lab_pin.sym} 1400 230 0 0 {name=l126 lab=vss}
T {About 37 fF. It shares the channel charge
that both switches dump on tee at turn-off,
which cuts the dip under MF. Larger caps
slowed tee in hold at ss, and the top
followed through MSWB's drain junction.} 1330 250 0 0 0.2 0.2 {}
T {ISOLATED P-WELLS} 650 400 0 0 0.3 0.3 {}
C {sg13g2_pr/isolbox.sym} 700 520 0 0 {name=DTEE model=isolbox l=8u w=10u spiceprefix=X}
C {lab_pin.sym} 700 460 0 1 {name=l59 lab=tee}
C {lab_pin.sym} 700 520 0 1 {name=l60 lab=vdda}
C {lab_pin.sym} 700 580 0 1 {name=l61 lab=vss}
C {sg13g2_pr/isolbox.sym} 800 520 0 0 {name=DX model=isolbox l=5u w=5u spiceprefix=X}
C {lab_pin.sym} 800 460 0 1 {name=l62 lab=x}
C {lab_pin.sym} 800 520 0 1 {name=l63 lab=vdda}
C {lab_pin.sym} 800 580 0 1 {name=l64 lab=vss}
C {sg13g2_pr/isolbox.sym} 900 520 0 0 {name=DGD1 model=isolbox l=4u w=6u spiceprefix=X}
C {lab_pin.sym} 900 460 0 1 {name=l65 lab=gd1}
C {lab_pin.sym} 900 520 0 1 {name=l66 lab=g}
C {lab_pin.sym} 900 580 0 1 {name=l67 lab=vss}
C {sg13g2_pr/isolbox.sym} 1000 520 0 0 {name=DGD model=isolbox l=4u w=6u spiceprefix=X}
C {lab_pin.sym} 1000 460 0 1 {name=l68 lab=gd}
C {lab_pin.sym} 1000 520 0 1 {name=l69 lab=vdda}
C {lab_pin.sym} 1000 580 0 1 {name=l70 lab=vss}
T {isolbox around MSWA and MSWB, around
M4 and M11, around M7 and around M10.
The n-well around M7 sits on g, not y, so
the fall of gd1 at turn-off no longer
couples into y and the boost capacitor.} 660 620 0 0 0.2 0.2 {}
T {CONTROL INVERTERS} 800 -250 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -300 0 0 {name=MI1P l=0.13u w=0.5u ng=1 model=sg13_lv_pmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 820 -270 0 1 {name=l71 lab=sampleb}
C {lab_pin.sym} 780 -300 0 0 {name=l72 lab=sample}
C {lab_pin.sym} 820 -330 0 1 {name=l73 lab=vdda}
C {lab_pin.sym} 820 -300 0 1 {name=l74 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -150 0 0 {name=MI1N l=0.13u w=0.3u ng=1 model=sg13_lv_nmos spiceprefix=X
as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 820 -180 0 1 {name=l75 lab=sampleb}
C {lab_pin.sym} 780 -150 0 0 {name=l76 lab=sample}
C {lab_pin.sym} 820 -120 0 1 {name=l77 lab=vss}
C {lab_pin.sym} 820 -150 0 1 {name=l78 lab=vss}
T {small, so the sample edge
couples little into sampleb} 760 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -300 0 0 {name=MI2P l=0.13u w=0.5u ng=1 model=sg13_lv_pmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1020 -270 0 1 {name=l79 lab=late_n}
C {lab_pin.sym} 980 -300 0 0 {name=l80 lab=sampleb}
C {lab_pin.sym} 1020 -330 0 1 {name=l81 lab=vdda}
C {lab_pin.sym} 1020 -300 0 1 {name=l82 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -150 0 0 {name=MI2N l=0.13u w=0.3u ng=1 model=sg13_lv_nmos spiceprefix=X
as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1020 -180 0 1 {name=l83 lab=late_n}
C {lab_pin.sym} 980 -150 0 0 {name=l84 lab=sampleb}
C {lab_pin.sym} 1020 -120 0 1 {name=l85 lab=late_c}
C {lab_pin.sym} 1020 -150 0 1 {name=l86 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=MI2R l=2u w=0.3u ng=1 model=sg13_lv_nmos spiceprefix=X
as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1020 -30 0 1 {name=l87 lab=late_c}
C {lab_pin.sym} 980 0 0 0 {name=l88 lab=vdda}
C {lab_pin.sym} 1020 30 0 1 {name=l89 lab=vss}
C {lab_pin.sym} 1020 0 0 1 {name=l90 lab=vss}
T {Weak pull-down into CD delays the rise of xdis by
1 to 4 ns over the corners, so x is pulled to vss
and the sink on tee starts only after g has fallen. The long device sits
below a short switch with its gate at vdda, because
its gate on sampleb kicked late_n 55 mV above vdda.} 960 60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1400 -200 0 0 {name=CD model=cap_cmim w=5e-6 l=5e-6 spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"}
C {lab_pin.sym} 1400 -230 0 0 {name=l91 lab=late_n}
C {lab_pin.sym} 1400 -170 0 0 {name=l92 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -300 0 0 {name=MI3P l=0.13u w=1u ng=1 model=sg13_lv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1220 -270 0 1 {name=l93 lab=xdis}
C {lab_pin.sym} 1180 -300 0 0 {name=l94 lab=late_n}
C {lab_pin.sym} 1220 -330 0 1 {name=l95 lab=vdda}
C {lab_pin.sym} 1220 -300 0 1 {name=l96 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -150 0 0 {name=MI3N l=0.13u w=0.5u ng=1 model=sg13_lv_nmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1220 -180 0 1 {name=l97 lab=xdis}
C {lab_pin.sym} 1180 -150 0 0 {name=l98 lab=late_n}
C {lab_pin.sym} 1220 -120 0 1 {name=l99 lab=vss}
C {lab_pin.sym} 1220 -150 0 1 {name=l100 lab=vss}
T {TRACK START ORDER} 1600 -250 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -300 0 0 {name=MS1P l=0.13u w=0.5u ng=1 model=sg13_lv_pmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1720 -270 0 1 {name=l101 lab=nor_mid}
C {lab_pin.sym} 1680 -300 0 0 {name=l102 lab=sampleb}
C {lab_pin.sym} 1720 -330 0 1 {name=l103 lab=vdda}
C {lab_pin.sym} 1720 -300 0 1 {name=l104 lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -180 0 0 {name=MS2P l=0.13u w=0.5u ng=1 model=sg13_lv_pmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1720 -150 0 1 {name=l105 lab=sd}
C {lab_pin.sym} 1680 -180 0 0 {name=l106 lab=xdis}
C {lab_pin.sym} 1720 -210 0 1 {name=l107 lab=nor_mid}
C {lab_pin.sym} 1720 -180 0 1 {name=l108 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 -30 0 0 {name=MS1N l=0.13u w=0.3u ng=1 model=sg13_lv_nmos spiceprefix=X
as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1720 -60 0 1 {name=l109 lab=sd}
C {lab_pin.sym} 1680 -30 0 0 {name=l110 lab=sampleb}
C {lab_pin.sym} 1720 0 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 1720 -30 0 1 {name=l112 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 -30 0 0 {name=MS2N l=0.13u w=0.3u ng=1 model=sg13_lv_nmos spiceprefix=X
as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1920 -60 0 1 {name=l113 lab=sd}
C {lab_pin.sym} 1880 -30 0 0 {name=l114 lab=xdis}
C {lab_pin.sym} 1920 0 0 1 {name=l115 lab=vss}
C {lab_pin.sym} 1920 -30 0 1 {name=l116 lab=vss}
T {NOR of sampleb and xdis drives M5 and M6.
sd rises only after xdis has turned M1 off,
so M3 never charges g through M1 and x
stays above vss. sd falls one gate after
sampleb at turn-off.} 1660 30 0 0 0.2 0.2 {}
T {DISCHARGE ORDER} 1600 200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 300 0 0 {name=MD1P l=0.13u w=0.5u ng=1 model=sg13_lv_pmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1720 330 0 1 {name=l131 lab=dis_mid}
C {lab_pin.sym} 1680 300 0 0 {name=l132 lab=sample}
C {lab_pin.sym} 1720 270 0 1 {name=l133 lab=vdda}
C {lab_pin.sym} 1720 300 0 1 {name=l134 lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 420 0 0 {name=MD2P l=0.13u w=0.5u ng=1 model=sg13_lv_pmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1720 450 0 1 {name=l135 lab=dis}
C {lab_pin.sym} 1680 420 0 0 {name=l136 lab=sd}
C {lab_pin.sym} 1720 390 0 1 {name=l137 lab=dis_mid}
C {lab_pin.sym} 1720 420 0 1 {name=l138 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 570 0 0 {name=MD1N l=0.13u w=0.3u ng=1 model=sg13_lv_nmos spiceprefix=X
as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1720 540 0 1 {name=l139 lab=dis}
C {lab_pin.sym} 1680 570 0 0 {name=l140 lab=sample}
C {lab_pin.sym} 1720 600 0 1 {name=l141 lab=vss}
C {lab_pin.sym} 1720 570 0 1 {name=l142 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 570 0 0 {name=MD2N l=0.13u w=0.3u ng=1 model=sg13_lv_nmos spiceprefix=X
as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1920 540 0 1 {name=l143 lab=dis}
C {lab_pin.sym} 1880 570 0 0 {name=l144 lab=sd}
C {lab_pin.sym} 1920 600 0 1 {name=l145 lab=vss}
C {lab_pin.sym} 1920 570 0 1 {name=l146 lab=vss}
T {NOR of sample and sd drives M8.
dis rises one gate after sd has fallen at
turn-off and falls at once when sample rises.} 1660 630 0 0 0.2 0.2 {}
T {WIRE LOADS} 1450 200 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 1500 300 0 0 {name=CPG model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1500 270 0 1 {name=l117 lab=g}
C {lab_pin.sym} 1500 330 0 1 {name=l118 lab=vss}
T {g: about 40 um of Metal2
to both switches and M4} 1530 280 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1500 500 0 0 {name=CPV model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1500 470 0 1 {name=l119 lab=vout}
C {lab_pin.sym} 1500 530 0 1 {name=l120 lab=vss}
T {vout: strap from MSWB to
the array's top-plate bus} 1530 480 0 0 0.2 0.2 {}
