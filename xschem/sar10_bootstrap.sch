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
C {sg13g2_pr/cap_cmim.sym} -200 0 0 0 {name=CB model=cap_cmim w=14.0e-6 l=14.0e-6 spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"}
C {lab_pin.sym} -200 -30 0 0 {name=l1 lab=y}
C {lab_pin.sym} -200 30 0 0 {name=l2 lab=x}
T {296 fF against about 50 fF on the
gate side, so the gate sits about
0.85 vdda above vin} -300 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=M2 l=0.13u w=1u ng=1 model=sg13_lv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 -330 0 1 {name=l3 lab=y}
C {lab_pin.sym} -20 -300 0 0 {name=l4 lab=g}
C {lab_pin.sym} 20 -270 0 1 {name=l5 lab=vdda}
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
C {lab_pin.sym} 220 -330 0 1 {name=l11 lab=y}
C {lab_pin.sym} 180 -300 0 0 {name=l12 lab=p}
C {lab_pin.sym} 220 -270 0 1 {name=l13 lab=g}
C {lab_pin.sym} 220 -300 0 1 {name=l14 lab=y}
T {g rises in about 1 ns} 160 -390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -300 0 0 {name=M6 l=0.13u w=0.5u ng=1 model=sg13_lv_pmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 420 -330 0 1 {name=l15 lab=vdda}
C {lab_pin.sym} 380 -300 0 0 {name=l16 lab=sample}
C {lab_pin.sym} 420 -270 0 1 {name=l17 lab=p}
C {lab_pin.sym} 420 -300 0 1 {name=l18 lab=vdda}
T {holds M3 off in hold} 360 -390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M4 l=0.13u w=2u ng=1 model=sg13_lv_nmos spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 -30 0 1 {name=l19 lab=vin}
C {lab_pin.sym} -20 0 0 0 {name=l20 lab=g}
C {lab_pin.sym} 20 30 0 1 {name=l21 lab=x}
C {lab_pin.sym} 20 0 0 1 {name=l22 lab=vss}
T {lifts x to vin,
light load on vin} -40 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=M5 l=0.13u w=0.5u ng=1 model=sg13_lv_nmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 -30 0 1 {name=l23 lab=p}
C {lab_pin.sym} 180 0 0 0 {name=l24 lab=sample}
C {lab_pin.sym} 220 30 0 1 {name=l25 lab=x}
C {lab_pin.sym} 220 0 0 1 {name=l26 lab=vss}
T {ties p to x in track} 160 60 0 0 0.2 0.2 {}

T {GATE DISCHARGE} 350 150 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 300 0 0 {name=M7 l=0.13u w=2u ng=1 model=sg13_lv_nmos spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 420 270 0 1 {name=l27 lab=g}
C {lab_pin.sym} 380 300 0 0 {name=l28 lab=vdda}
C {lab_pin.sym} 420 330 0 1 {name=l29 lab=gd}
C {lab_pin.sym} 420 300 0 1 {name=l30 lab=vss}
T {protection device, gate at vdda} 360 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 500 0 0 {name=M8 l=0.13u w=2u ng=1 model=sg13_lv_nmos spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 420 470 0 1 {name=l31 lab=gd}
C {lab_pin.sym} 380 500 0 0 {name=l32 lab=sampleb}
C {lab_pin.sym} 420 530 0 1 {name=l33 lab=vss}
C {lab_pin.sym} 420 500 0 1 {name=l34 lab=vss}
T {g falls in about 0.5 ns at ss} 360 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -300 0 0 {name=M9 l=0.13u w=0.5u ng=1 model=sg13_lv_pmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 620 -330 0 1 {name=l35 lab=vdda}
C {lab_pin.sym} 580 -300 0 0 {name=l36 lab=sampleb}
C {lab_pin.sym} 620 -270 0 1 {name=l37 lab=gd}
C {lab_pin.sym} 620 -300 0 1 {name=l38 lab=vdda}
T {Holds gd at vdda in track, so M7 sees
only vin across it and not vin + Vth.} 560 -410 0 0 0.2 0.2 {}

T {SWITCH} 650 -150 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MSWA l=0.13u w=8u ng=4 model=sg13_lv_nmos spiceprefix=X
as=2.12p ad=1.52p ps=14.12u pd=9.52u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 820 -30 0 1 {name=l39 lab=vin}
C {lab_pin.sym} 780 0 0 0 {name=l40 lab=g}
C {lab_pin.sym} 820 30 0 1 {name=l41 lab=tee}
C {lab_pin.sym} 820 0 0 1 {name=l42 lab=vss}
T {Two in series, so tee can be grounded
in hold. 8 um each keeps the pair under
500 ohm at ss over 0..1 V. A 12 um MSWA
lowered Ron but cost 2.5 dB of THD at ff.} 760 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 200 0 0 {name=MSWB l=0.13u w=8u ng=4 model=sg13_lv_nmos spiceprefix=X
as=2.12p ad=1.52p ps=14.12u pd=9.52u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 820 170 0 1 {name=l43 lab=vout}
C {lab_pin.sym} 780 200 0 0 {name=l44 lab=g}
C {lab_pin.sym} 820 230 0 1 {name=l45 lab=tee}
C {lab_pin.sym} 820 200 0 1 {name=l46 lab=vss}
T {inner strips on vout} 760 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 200 0 0 {name=MT l=0.13u w=0.5u ng=1 model=sg13_lv_nmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1020 170 0 1 {name=l47 lab=tee}
C {lab_pin.sym} 980 200 0 0 {name=l48 lab=xdis}
C {lab_pin.sym} 1020 230 0 1 {name=l49 lab=vss}
C {lab_pin.sym} 1020 200 0 1 {name=l50 lab=vss}
T {Grounds tee in hold, so MSWB
leaks with almost no Vds. Gated late,
after both switches are off.} 960 250 0 0 0.2 0.2 {}

T {CONTROL INVERTERS} 800 -250 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -300 0 0 {name=MI1P l=0.13u w=1u ng=1 model=sg13_lv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 820 -330 0 1 {name=l51 lab=vdda}
C {lab_pin.sym} 780 -300 0 0 {name=l52 lab=sample}
C {lab_pin.sym} 820 -270 0 1 {name=l53 lab=sampleb}
C {lab_pin.sym} 820 -300 0 1 {name=l54 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -150 0 0 {name=MI1N l=0.13u w=0.5u ng=1 model=sg13_lv_nmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 820 -180 0 1 {name=l55 lab=sampleb}
C {lab_pin.sym} 780 -150 0 0 {name=l56 lab=sample}
C {lab_pin.sym} 820 -120 0 1 {name=l57 lab=vss}
C {lab_pin.sym} 820 -150 0 1 {name=l58 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -300 0 0 {name=MI2P l=0.13u w=1u ng=1 model=sg13_lv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1020 -330 0 1 {name=l59 lab=vdda}
C {lab_pin.sym} 980 -300 0 0 {name=l60 lab=sampleb}
C {lab_pin.sym} 1020 -270 0 1 {name=l61 lab=late_n}
C {lab_pin.sym} 1020 -300 0 1 {name=l62 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -150 0 0 {name=MI2N l=2u w=0.3u ng=1 model=sg13_lv_nmos spiceprefix=X
as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1020 -180 0 1 {name=l63 lab=late_n}
C {lab_pin.sym} 980 -150 0 0 {name=l64 lab=sampleb}
C {lab_pin.sym} 1020 -120 0 1 {name=l65 lab=vss}
C {lab_pin.sym} 1020 -150 0 1 {name=l66 lab=vss}
T {Weak pull-down into CD delays the rise of xdis by
1 to 4 ns over the corners, so x and tee are pulled
to vss only after g has fallen. xdis falls at once.} 960 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1400 -200 0 0 {name=CD model=cap_cmim w=5.0e-6 l=5.0e-6 spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"}
C {lab_pin.sym} 1400 -230 0 1 {name=l71 lab=late_n}
C {lab_pin.sym} 1400 -170 0 1 {name=l72 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -300 0 0 {name=MI3P l=0.13u w=1u ng=1 model=sg13_lv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1220 -330 0 1 {name=l73 lab=vdda}
C {lab_pin.sym} 1180 -300 0 0 {name=l74 lab=late_n}
C {lab_pin.sym} 1220 -270 0 1 {name=l75 lab=xdis}
C {lab_pin.sym} 1220 -300 0 1 {name=l76 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -150 0 0 {name=MI3N l=0.13u w=0.5u ng=1 model=sg13_lv_nmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1220 -180 0 1 {name=l77 lab=xdis}
C {lab_pin.sym} 1180 -150 0 0 {name=l78 lab=late_n}
C {lab_pin.sym} 1220 -120 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 1220 -150 0 1 {name=l80 lab=vss}

T {WIRE LOADS} 1450 -100 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 1500 0 0 0 {name=CPG model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1500 -30 0 1 {name=l67 lab=g}
C {lab_pin.sym} 1500 30 0 1 {name=l68 lab=vss}
T {g: about 40 um of Metal2
to both switches and M4} 1530 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1500 200 0 0 {name=CPV model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1500 170 0 1 {name=l69 lab=vout}
C {lab_pin.sym} 1500 230 0 1 {name=l70 lab=vss}
T {vout: strap from MSWB to
the array's top-plate bus} 1530 180 0 0 0.2 0.2 {}
