v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {weak-inversion beta multiplier, PMOS pair K = 8, I = UT ln 8 / R with the bulk of the pair on vdd} -400 -760 0 0 0.4 0.4 {}
T {the constant core is the same circuit with an rsil resistor, so MOS effects cancel in the ratio} -400 -720 0 0 0.3 0.3 {}
C {devices/iopin.sym} -380 -400 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -380 -360 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -380 -320 0 0 {name=p3 lab=en}
C {devices/iopin.sym} -380 -280 0 0 {name=p4 lab=iout}
C {devices/iopin.sym} -380 -240 0 0 {name=p5 lab=pg}
C {devices/iopin.sym} -380 -200 0 0 {name=p6 lab=ng}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 -400 0 0 {name=MP1 l=0.5u w=32u ng=4 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps"
ad=10.9p as=10.9p pd=66.7u ps=66.7u}
C {devices/lab_pin.sym} -80 -430 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -120 -400 0 0 {name=l2 lab=pg}
C {devices/lab_pin.sym} -80 -370 0 0 {name=l3 lab=pg}
C {devices/lab_pin.sym} -80 -400 0 0 {name=l4 lab=vdd}
T {unit, IC near 0.05: the two cores match in weak inversion} -120 -355 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 -400 0 0 {name=MP2 l=0.5u w=256u ng=32 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps"
ad=87p as=87p pd=534u ps=534u}
C {devices/lab_pin.sym} 270 -430 0 0 {name=l5 lab=ns}
C {devices/lab_pin.sym} 230 -400 0 0 {name=l6 lab=pg}
C {devices/lab_pin.sym} 270 -370 0 0 {name=l7 lab=d2}
C {devices/lab_pin.sym} 270 -400 0 0 {name=l8 lab=vdd}
T {K = 8 units} 230 -355 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 -250 0 0 {name=MP2C l=0.5u w=48u ng=6 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps"
ad=16.3p as=16.3p pd=100u ps=100u}
C {devices/lab_pin.sym} 270 -280 0 0 {name=l9 lab=d2}
C {devices/lab_pin.sym} 230 -250 0 0 {name=l10 lab=pc}
C {devices/lab_pin.sym} 270 -220 0 0 {name=l11 lab=ng}
C {devices/lab_pin.sym} 270 -250 0 0 {name=l12 lab=d2}
T {own well: little drain edge leakage into ng at 125 C} 230 -205 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 250 -600 0 0 {name=R2 w=1u l=1.62u model=rhigh body=vss spiceprefix=X b=0
format="@spiceprefix@name @pinlist @body @model w=@w l=@l b=@b"}
C {devices/lab_pin.sym} 250 -630 0 0 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 250 -570 0 0 {name=l14 lab=nr}
T {rhigh share nulls the curvature of the resistor ratio} 270 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 -600 0 0 {name=R1 w=0.5u l=80.56u model=rppd body=vss spiceprefix=X b=0
format="@spiceprefix@name @pinlist @body @model w=@w l=@l b=@b"}
C {devices/lab_pin.sym} 600 -630 0 0 {name=l15 lab=nr}
C {devices/lab_pin.sym} 600 -570 0 0 {name=l16 lab=ns}
T {rppd, sets 2.7 uA out at 27 C} 620 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 -100 0 0 {name=MN1C l=1u w=16u ng=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps"
ad=5.44p as=5.44p pd=32.7u ps=32.7u}
C {devices/lab_pin.sym} -80 -130 0 0 {name=l17 lab=pg}
C {devices/lab_pin.sym} -120 -100 0 0 {name=l18 lab=nc}
C {devices/lab_pin.sym} -80 -70 0 0 {name=l19 lab=x}
C {devices/lab_pin.sym} -80 -100 0 0 {name=l20 lab=vss}
T {cascode, this drain follows vdd} -120 -55 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 100 0 0 {name=MN1 l=16u w=4u ng=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps"
ad=1.36p as=1.36p pd=8.68u ps=8.68u}
C {devices/lab_pin.sym} -80 70 0 0 {name=l21 lab=x}
C {devices/lab_pin.sym} -120 100 0 0 {name=l22 lab=ng}
C {devices/lab_pin.sym} -80 130 0 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} -80 100 0 0 {name=l24 lab=vss}
T {mirror, long: NMOS output conductance is high here} -120 145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 100 0 0 {name=MN2 l=16u w=4u ng=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps"
ad=1.36p as=1.36p pd=8.68u ps=8.68u}
C {devices/lab_pin.sym} 270 70 0 0 {name=l25 lab=ng}
C {devices/lab_pin.sym} 230 100 0 0 {name=l26 lab=ng}
C {devices/lab_pin.sym} 270 130 0 0 {name=l27 lab=vss}
C {devices/lab_pin.sym} 270 100 0 0 {name=l28 lab=vss}
T {diode of the mirror} 230 145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -400 0 0 {name=MPB l=0.5u w=32u ng=4 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps"
ad=10.9p as=10.9p pd=66.7u ps=66.7u}
C {devices/lab_pin.sym} 620 -430 0 0 {name=l29 lab=vdd}
C {devices/lab_pin.sym} 580 -400 0 0 {name=l30 lab=pg}
C {devices/lab_pin.sym} 620 -370 0 0 {name=l31 lab=nc}
C {devices/lab_pin.sym} 620 -400 0 0 {name=l32 lab=vdd}
T {copy of the unit} 580 -355 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -100 0 0 {name=MNB2 l=1u w=16u ng=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps"
ad=5.44p as=5.44p pd=32.7u ps=32.7u}
C {devices/lab_pin.sym} 620 -130 0 0 {name=l33 lab=nc}
C {devices/lab_pin.sym} 580 -100 0 0 {name=l34 lab=nc}
C {devices/lab_pin.sym} 620 -70 0 0 {name=l35 lab=b1}
C {devices/lab_pin.sym} 620 -100 0 0 {name=l36 lab=vss}
T {replica of MN1C} 580 -55 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 100 0 0 {name=MNB1 l=16u w=4u ng=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps"
ad=1.36p as=1.36p pd=8.68u ps=8.68u}
C {devices/lab_pin.sym} 620 70 0 0 {name=l37 lab=b1}
C {devices/lab_pin.sym} 580 100 0 0 {name=l38 lab=b1}
C {devices/lab_pin.sym} 620 130 0 0 {name=l39 lab=vss}
C {devices/lab_pin.sym} 620 100 0 0 {name=l40 lab=vss}
T {replica of MN2, so x sits at ng} 580 145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 950 -400 0 0 {name=MPO l=0.5u w=64u ng=8 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps"
ad=21.8p as=21.8p pd=133u ps=133u}
C {devices/lab_pin.sym} 970 -430 0 0 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 930 -400 0 0 {name=l42 lab=pg}
C {devices/lab_pin.sym} 970 -370 0 0 {name=l43 lab=od}
C {devices/lab_pin.sym} 970 -400 0 0 {name=l44 lab=vdd}
T {two units, 2.7 uA out} 930 -355 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 950 -250 0 0 {name=MPOC l=0.5u w=32u ng=4 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps"
ad=10.9p as=10.9p pd=66.7u ps=66.7u}
C {devices/lab_pin.sym} 970 -280 0 0 {name=l45 lab=od}
C {devices/lab_pin.sym} 930 -250 0 0 {name=l46 lab=pc}
C {devices/lab_pin.sym} 970 -220 0 0 {name=l47 lab=iout}
C {devices/lab_pin.sym} 970 -250 0 0 {name=l48 lab=od}
T {output cascode, own well for headroom} 930 -205 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -400 0 0 {name=MPR1 l=0.5u w=8u ng=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps"
ad=2.72p as=2.72p pd=16.7u ps=16.7u}
C {devices/lab_pin.sym} 1320 -430 0 0 {name=l49 lab=vdd}
C {devices/lab_pin.sym} 1280 -400 0 0 {name=l50 lab=r1}
C {devices/lab_pin.sym} 1320 -370 0 0 {name=l51 lab=r1}
C {devices/lab_pin.sym} 1320 -400 0 0 {name=l52 lab=vdd}
T {quarter unit: r1 copies pg} 1280 -355 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -250 0 0 {name=MPR2 l=0.5u w=0.54u ng=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps"
ad=0.184p as=0.184p pd=1.76u ps=1.76u}
C {devices/lab_pin.sym} 1320 -280 0 0 {name=l53 lab=r1}
C {devices/lab_pin.sym} 1280 -250 0 0 {name=l54 lab=pc}
C {devices/lab_pin.sym} 1320 -220 0 0 {name=l55 lab=pc}
C {devices/lab_pin.sym} 1320 -250 0 0 {name=l56 lab=r1}
T {7.4 times the density of MPOC: MPO drain 2 UT below pg} 1280 -205 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 100 0 0 {name=MNPB l=16u w=1u ng=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps"
ad=0.34p as=0.34p pd=2.68u ps=2.68u}
C {devices/lab_pin.sym} 1320 70 0 0 {name=l57 lab=pc}
C {devices/lab_pin.sym} 1280 100 0 0 {name=l58 lab=ng}
C {devices/lab_pin.sym} 1320 130 0 0 {name=l59 lab=vss}
C {devices/lab_pin.sym} 1320 100 0 0 {name=l60 lab=vss}
T {quarter copy of MN2 feeds pc} 1280 145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1650 -400 0 0 {name=MS1 l=1u w=0.5u ng=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps"
ad=0.17p as=0.17p pd=1.68u ps=1.68u}
C {devices/lab_pin.sym} 1670 -430 0 0 {name=l61 lab=vdd}
C {devices/lab_pin.sym} 1630 -400 0 0 {name=l62 lab=en}
C {devices/lab_pin.sym} 1670 -370 0 0 {name=l63 lab=sh}
C {devices/lab_pin.sym} 1670 -400 0 0 {name=l64 lab=vdd}
T {stacked shunt, off leakage below 0.1% at 125 C} 1630 -355 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1650 -250 0 0 {name=MS2 l=1u w=0.5u ng=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps"
ad=0.17p as=0.17p pd=1.68u ps=1.68u}
C {devices/lab_pin.sym} 1670 -280 0 0 {name=l65 lab=sh}
C {devices/lab_pin.sym} 1630 -250 0 0 {name=l66 lab=en}
C {devices/lab_pin.sym} 1670 -220 0 0 {name=l67 lab=pg}
C {devices/lab_pin.sym} 1670 -250 0 0 {name=l68 lab=vdd}
T {} 1630 -205 0 0 0.2 0.2 {}
T {estimated wire loads, dropped once drawn} 1630 -120 0 0 0.2 0.2 {}
C {devices/capa.sym} 1650 -50 0 0 {name=C1 value=20f format="@name @pinlist @value"}
C {devices/lab_pin.sym} 1650 -80 0 0 {name=l69 lab=pg}
C {devices/lab_pin.sym} 1650 -20 0 0 {name=l70 lab=vss}
C {devices/capa.sym} 1750 -50 0 0 {name=C2 value=10f format="@name @pinlist @value"}
C {devices/lab_pin.sym} 1750 -80 0 0 {name=l71 lab=ng}
C {devices/lab_pin.sym} 1750 -20 0 0 {name=l72 lab=vss}
C {devices/capa.sym} 1850 -50 0 0 {name=C3 value=10f format="@name @pinlist @value"}
C {devices/lab_pin.sym} 1850 -80 0 0 {name=l73 lab=ns}
C {devices/lab_pin.sym} 1850 -20 0 0 {name=l74 lab=vss}
C {devices/capa.sym} 1950 -50 0 0 {name=C4 value=5f format="@name @pinlist @value"}
C {devices/lab_pin.sym} 1950 -80 0 0 {name=l75 lab=nc}
C {devices/lab_pin.sym} 1950 -20 0 0 {name=l76 lab=vss}
C {devices/capa.sym} 2050 -50 0 0 {name=C5 value=5f format="@name @pinlist @value"}
C {devices/lab_pin.sym} 2050 -80 0 0 {name=l77 lab=pc}
C {devices/lab_pin.sym} 2050 -20 0 0 {name=l78 lab=vss}
C {devices/capa.sym} 2150 -50 0 0 {name=C6 value=10f format="@name @pinlist @value"}
C {devices/lab_pin.sym} 2150 -80 0 0 {name=l79 lab=iout}
C {devices/lab_pin.sym} 2150 -20 0 0 {name=l80 lab=vss}
