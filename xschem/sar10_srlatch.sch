v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {NOR SR latch behind two matched inverters per input. s sets q, r clears it, both low holds.} -460 -560 0 0 0.3 0.3 {}
T {input inverters 0.5u/0.75u: the comparator outputs see the same small load whatever the stored state, because both inverters sit at the same state during reset} -460 -500 0 0 0.2 0.2 {}
T {NOR gates 0.5u NMOS, 1.5u series PMOS: balanced rise and fall into the sg13g2_buf_1 that follows} 460 -500 0 0 0.2 0.2 {}
C {iopin.sym} -440 -440 0 1 {name=p1 lab=vdda}
C {iopin.sym} -440 -400 0 1 {name=p2 lab=vss}
C {ipin.sym} -440 -360 0 0 {name=p3 lab=s}
C {ipin.sym} -440 -320 0 0 {name=p4 lab=r}
C {opin.sym} -340 -280 0 0 {name=p5 lab=q}
C {opin.sym} -340 -240 0 0 {name=p6 lab=qb}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 -400 0 0 {name=MSINP
l=0.13u
w=0.75u
ng=1
m=1
as=0.255p
ad=0.255p
ps=2.18u
pd=2.18u
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} -80 -430 0 1 {name=l1 lab=vdda}
C {lab_pin.sym} -120 -400 0 0 {name=l2 lab=s}
C {lab_pin.sym} -80 -370 0 1 {name=l3 lab=sb}
C {lab_pin.sym} -80 -400 0 1 {name=l4 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 -300 0 0 {name=MSINN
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
C {lab_pin.sym} -80 -330 0 1 {name=l5 lab=sb}
C {lab_pin.sym} -120 -300 0 0 {name=l6 lab=s}
C {lab_pin.sym} -80 -270 0 1 {name=l7 lab=vss}
C {lab_pin.sym} -80 -300 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 -100 0 0 {name=MRINP
l=0.13u
w=0.75u
ng=1
m=1
as=0.255p
ad=0.255p
ps=2.18u
pd=2.18u
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} -80 -130 0 1 {name=l9 lab=vdda}
C {lab_pin.sym} -120 -100 0 0 {name=l10 lab=r}
C {lab_pin.sym} -80 -70 0 1 {name=l11 lab=rb}
C {lab_pin.sym} -80 -100 0 1 {name=l12 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 0 0 0 {name=MRINN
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
C {lab_pin.sym} -80 -30 0 1 {name=l13 lab=rb}
C {lab_pin.sym} -120 0 0 0 {name=l14 lab=r}
C {lab_pin.sym} -80 30 0 1 {name=l15 lab=vss}
C {lab_pin.sym} -80 0 0 1 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -400 0 0 {name=MSBUFP
l=0.13u
w=0.75u
ng=1
m=1
as=0.255p
ad=0.255p
ps=2.18u
pd=2.18u
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 120 -430 0 1 {name=l17 lab=vdda}
C {lab_pin.sym} 80 -400 0 0 {name=l18 lab=sb}
C {lab_pin.sym} 120 -370 0 1 {name=l19 lab=sset}
C {lab_pin.sym} 120 -400 0 1 {name=l20 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -300 0 0 {name=MSBUFN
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
C {lab_pin.sym} 120 -330 0 1 {name=l21 lab=sset}
C {lab_pin.sym} 80 -300 0 0 {name=l22 lab=sb}
C {lab_pin.sym} 120 -270 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 120 -300 0 1 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -100 0 0 {name=MRBUFP
l=0.13u
w=0.75u
ng=1
m=1
as=0.255p
ad=0.255p
ps=2.18u
pd=2.18u
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 120 -130 0 1 {name=l25 lab=vdda}
C {lab_pin.sym} 80 -100 0 0 {name=l26 lab=rb}
C {lab_pin.sym} 120 -70 0 1 {name=l27 lab=rclr}
C {lab_pin.sym} 120 -100 0 1 {name=l28 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 0 0 0 {name=MRBUFN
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
C {lab_pin.sym} 120 -30 0 1 {name=l29 lab=rclr}
C {lab_pin.sym} 80 0 0 0 {name=l30 lab=rb}
C {lab_pin.sym} 120 30 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 120 0 0 1 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -420 0 0 {name=MQBPA
l=0.13u
w=1.5u
ng=1
m=1
as=0.51p
ad=0.51p
ps=3.68u
pd=3.68u
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 520 -450 0 1 {name=l33 lab=vdda}
C {lab_pin.sym} 480 -420 0 0 {name=l34 lab=sset}
C {lab_pin.sym} 520 -390 0 1 {name=l35 lab=qbmid}
C {lab_pin.sym} 520 -420 0 1 {name=l36 lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -320 0 0 {name=MQBPB
l=0.13u
w=1.5u
ng=1
m=1
as=0.51p
ad=0.51p
ps=3.68u
pd=3.68u
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 520 -350 0 1 {name=l37 lab=qbmid}
C {lab_pin.sym} 480 -320 0 0 {name=l38 lab=q}
C {lab_pin.sym} 520 -290 0 1 {name=l39 lab=qb}
C {lab_pin.sym} 520 -320 0 1 {name=l40 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -200 0 0 {name=MQBNA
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
C {lab_pin.sym} 520 -230 0 1 {name=l41 lab=qb}
C {lab_pin.sym} 480 -200 0 0 {name=l42 lab=sset}
C {lab_pin.sym} 520 -170 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 520 -200 0 1 {name=l44 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -200 0 0 {name=MQBNB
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
C {lab_pin.sym} 720 -230 0 1 {name=l45 lab=qb}
C {lab_pin.sym} 680 -200 0 0 {name=l46 lab=q}
C {lab_pin.sym} 720 -170 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 720 -200 0 1 {name=l48 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -20 0 0 {name=MQPA
l=0.13u
w=1.5u
ng=1
m=1
as=0.51p
ad=0.51p
ps=3.68u
pd=3.68u
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 520 -50 0 1 {name=l49 lab=vdda}
C {lab_pin.sym} 480 -20 0 0 {name=l50 lab=rclr}
C {lab_pin.sym} 520 10 0 1 {name=l51 lab=qmid}
C {lab_pin.sym} 520 -20 0 1 {name=l52 lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 80 0 0 {name=MQPB
l=0.13u
w=1.5u
ng=1
m=1
as=0.51p
ad=0.51p
ps=3.68u
pd=3.68u
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 520 50 0 1 {name=l53 lab=qmid}
C {lab_pin.sym} 480 80 0 0 {name=l54 lab=qb}
C {lab_pin.sym} 520 110 0 1 {name=l55 lab=q}
C {lab_pin.sym} 520 80 0 1 {name=l56 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 200 0 0 {name=MQNA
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
C {lab_pin.sym} 520 170 0 1 {name=l57 lab=q}
C {lab_pin.sym} 480 200 0 0 {name=l58 lab=rclr}
C {lab_pin.sym} 520 230 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 520 200 0 1 {name=l60 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 200 0 0 {name=MQNB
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
C {lab_pin.sym} 720 170 0 1 {name=l61 lab=q}
C {lab_pin.sym} 680 200 0 0 {name=l62 lab=qb}
C {lab_pin.sym} 720 230 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 720 200 0 1 {name=l64 lab=vss}
