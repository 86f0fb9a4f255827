v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {weak-inversion beta multiplier, PMOS pair K = 8, I = n UT ln 8 / R} -400 -560 0 0 0.4 0.4 {}
T {R sized from the simulated operating point with the body on vss} -400 -520 0 0 0.3 0.3 {}
T {diode unit, IC near 0.2, L 2u keeps it saturated at 125 C} -120 -470 0 0 0.2 0.2 {}
T {K = 8 units} 180 -470 0 0 0.2 0.2 {}
T {rhigh and rsil in series: the temperature coefficient of rppd, and the corner spread of the constant core} 200 -700 0 0 0.2 0.2 {}
T {in an n-well on vdd, so that the supply ripple reaches ns in step with vdd} 200 -680 0 0 0.2 0.2 {}
T {rhigh 18 squares, rsil 2960 squares} 200 -640 0 0 0.2 0.2 {}
T {cascode, this drain follows vdd} -120 -170 0 0 0.2 0.2 {}
T {mirror, L 8u for matching} -120 30 0 0 0.2 0.2 {}
T {copies the cascode drop so both mirror drains match} 180 -170 0 0 0.2 0.2 {}
T {1/8 unit feeds the cascode bias} 480 -470 0 0 0.2 0.2 {}
T {narrow diode puts x near 4 UT} 480 -170 0 0 0.2 0.2 {}
T {two units, 2.7 uA out} 780 -470 0 0 0.2 0.2 {}
T {output cascode} 780 -320 0 0 0.2 0.2 {}
T {low-density branch for the output cascode gate} 1080 -470 0 0 0.2 0.2 {}
T {stacked shunt, off leakage below 0.1% at 125 C} 1380 -470 0 0 0.2 0.2 {}
T {estimated wire loads, dropped once drawn} 1380 -170 0 0 0.2 0.2 {}
C {devices/iopin.sym} -380 -400 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -380 -360 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -380 -320 0 0 {name=p3 lab=en}
C {devices/iopin.sym} -380 -280 0 0 {name=p4 lab=iout}
C {devices/iopin.sym} -380 -240 0 0 {name=p5 lab=pg}
C {devices/iopin.sym} -380 -200 0 0 {name=p6 lab=ng}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 -400 0 0 {name=MP1 l=2u w=32u ng=4 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps"
ad=10.9p as=10.9p pd=66.7u ps=66.7u}
C {devices/lab_pin.sym} -80 -430 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -120 -400 0 0 {name=l2 lab=pg}
C {devices/lab_pin.sym} -80 -370 0 0 {name=l3 lab=pg}
C {devices/lab_pin.sym} -80 -400 0 0 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -400 0 0 {name=MP2 l=2u w=256u ng=32 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps"
ad=87p as=87p pd=534u ps=534u}
C {devices/lab_pin.sym} 220 -430 0 0 {name=l5 lab=ns}
C {devices/lab_pin.sym} 180 -400 0 0 {name=l6 lab=pg}
C {devices/lab_pin.sym} 220 -370 0 0 {name=l7 lab=ng}
C {devices/lab_pin.sym} 220 -400 0 0 {name=l8 lab=vdd}
C {sg13g2_pr/rhigh.sym} 200 -560 0 0 {name=R1 w=0.5u l=8.3u model=rhigh body=vdd spiceprefix=X b=0
format="@spiceprefix@name @pinlist @body @model w=@w l=@l b=@b"}
C {devices/lab_pin.sym} 200 -590 0 0 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 200 -530 0 0 {name=l10 lab=nr}
C {sg13g2_pr/rsil.sym} 320 -560 0 0 {name=R2 w=0.5u l=1480u model=rsil body=vdd spiceprefix=X b=0
format="@spiceprefix@name @pinlist @body @model w=@w l=@l b=@b"}
C {devices/lab_pin.sym} 320 -590 0 0 {name=l72 lab=nr}
C {devices/lab_pin.sym} 320 -530 0 0 {name=l73 lab=ns}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 -100 0 0 {name=MN1C l=2u w=8u ng=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps"
ad=2.72p as=2.72p pd=16.7u ps=16.7u}
C {devices/lab_pin.sym} -80 -130 0 0 {name=l11 lab=pg}
C {devices/lab_pin.sym} -120 -100 0 0 {name=l12 lab=nc}
C {devices/lab_pin.sym} -80 -70 0 0 {name=l13 lab=x}
C {devices/lab_pin.sym} -80 -100 0 0 {name=l14 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 100 0 0 {name=MN1 l=8u w=8u ng=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps"
ad=2.72p as=2.72p pd=16.7u ps=16.7u}
C {devices/lab_pin.sym} -80 70 0 0 {name=l15 lab=x}
C {devices/lab_pin.sym} -120 100 0 0 {name=l16 lab=ng}
C {devices/lab_pin.sym} -80 130 0 0 {name=l17 lab=vss}
C {devices/lab_pin.sym} -80 100 0 0 {name=l18 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -100 0 0 {name=MN2C l=2u w=8u ng=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps"
ad=2.72p as=2.72p pd=16.7u ps=16.7u}
C {devices/lab_pin.sym} 220 -130 0 0 {name=l19 lab=ng}
C {devices/lab_pin.sym} 180 -100 0 0 {name=l20 lab=nc}
C {devices/lab_pin.sym} 220 -70 0 0 {name=l21 lab=x2}
C {devices/lab_pin.sym} 220 -100 0 0 {name=l22 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 100 0 0 {name=MN2 l=8u w=8u ng=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps"
ad=2.72p as=2.72p pd=16.7u ps=16.7u}
C {devices/lab_pin.sym} 220 70 0 0 {name=l23 lab=x2}
C {devices/lab_pin.sym} 180 100 0 0 {name=l24 lab=ng}
C {devices/lab_pin.sym} 220 130 0 0 {name=l25 lab=vss}
C {devices/lab_pin.sym} 220 100 0 0 {name=l26 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -400 0 0 {name=MPB l=2u w=4u ng=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps"
ad=1.36p as=1.36p pd=8.68u ps=8.68u}
C {devices/lab_pin.sym} 520 -430 0 0 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 480 -400 0 0 {name=l28 lab=pg}
C {devices/lab_pin.sym} 520 -370 0 0 {name=l29 lab=nc}
C {devices/lab_pin.sym} 520 -400 0 0 {name=l30 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -100 0 0 {name=MNB l=8u w=0.5u ng=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps"
ad=0.17p as=0.17p pd=1.68u ps=1.68u}
C {devices/lab_pin.sym} 520 -130 0 0 {name=l31 lab=nc}
C {devices/lab_pin.sym} 480 -100 0 0 {name=l32 lab=nc}
C {devices/lab_pin.sym} 520 -70 0 0 {name=l33 lab=vss}
C {devices/lab_pin.sym} 520 -100 0 0 {name=l34 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -400 0 0 {name=MPO l=2u w=64u ng=8 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps"
ad=21.8p as=21.8p pd=133u ps=133u}
C {devices/lab_pin.sym} 820 -430 0 0 {name=l35 lab=vdd}
C {devices/lab_pin.sym} 780 -400 0 0 {name=l36 lab=pg}
C {devices/lab_pin.sym} 820 -370 0 0 {name=l37 lab=od}
C {devices/lab_pin.sym} 820 -400 0 0 {name=l38 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -250 0 0 {name=MPOC l=1u w=64u ng=8 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps"
ad=21.8p as=21.8p pd=133u ps=133u}
C {devices/lab_pin.sym} 820 -280 0 0 {name=l39 lab=od}
C {devices/lab_pin.sym} 780 -250 0 0 {name=l40 lab=pc}
C {devices/lab_pin.sym} 820 -220 0 0 {name=l41 lab=iout}
C {devices/lab_pin.sym} 820 -250 0 0 {name=l42 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -100 0 0 {name=MNPB l=8u w=0.5u ng=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps"
ad=0.17p as=0.17p pd=1.68u ps=1.68u}
C {devices/lab_pin.sym} 1120 -130 0 0 {name=l43 lab=pc}
C {devices/lab_pin.sym} 1080 -100 0 0 {name=l44 lab=ng}
C {devices/lab_pin.sym} 1120 -70 0 0 {name=l45 lab=vss}
C {devices/lab_pin.sym} 1120 -100 0 0 {name=l46 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -400 0 0 {name=MPPB l=4u w=0.15u ng=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps"
ad=0.05p as=0.05p pd=0.98u ps=0.98u}
C {devices/lab_pin.sym} 1120 -430 0 0 {name=l47 lab=vdd}
C {devices/lab_pin.sym} 1080 -400 0 0 {name=l48 lab=pc}
C {devices/lab_pin.sym} 1120 -370 0 0 {name=l49 lab=pc}
C {devices/lab_pin.sym} 1120 -400 0 0 {name=l50 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -400 0 0 {name=MS1 l=1u w=0.5u ng=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps"
ad=0.17p as=0.17p pd=1.68u ps=1.68u}
C {devices/lab_pin.sym} 1420 -430 0 0 {name=l51 lab=vdd}
C {devices/lab_pin.sym} 1380 -400 0 0 {name=l52 lab=en}
C {devices/lab_pin.sym} 1420 -370 0 0 {name=l53 lab=sh}
C {devices/lab_pin.sym} 1420 -400 0 0 {name=l54 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -250 0 0 {name=MS2 l=1u w=0.5u ng=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps"
ad=0.17p as=0.17p pd=1.68u ps=1.68u}
C {devices/lab_pin.sym} 1420 -280 0 0 {name=l55 lab=sh}
C {devices/lab_pin.sym} 1380 -250 0 0 {name=l56 lab=en}
C {devices/lab_pin.sym} 1420 -220 0 0 {name=l57 lab=pg}
C {devices/lab_pin.sym} 1420 -250 0 0 {name=l58 lab=vdd}
C {devices/capa.sym} 1400 -50 0 0 {name=C1 value=20f format="@name @pinlist @value"}
C {devices/lab_pin.sym} 1400 -80 0 0 {name=l59 lab=pg}
C {devices/lab_pin.sym} 1400 -20 0 0 {name=l60 lab=vss}
C {devices/capa.sym} 1500 -50 0 0 {name=C2 value=10f format="@name @pinlist @value"}
C {devices/lab_pin.sym} 1500 -80 0 0 {name=l61 lab=ng}
C {devices/lab_pin.sym} 1500 -20 0 0 {name=l62 lab=vss}
C {devices/capa.sym} 1600 -50 0 0 {name=C3 value=10f format="@name @pinlist @value"}
C {devices/lab_pin.sym} 1600 -80 0 0 {name=l63 lab=ns}
C {devices/lab_pin.sym} 1600 -20 0 0 {name=l64 lab=vss}
C {devices/capa.sym} 1700 -50 0 0 {name=C4 value=5f format="@name @pinlist @value"}
C {devices/lab_pin.sym} 1700 -80 0 0 {name=l65 lab=nc}
C {devices/lab_pin.sym} 1700 -20 0 0 {name=l66 lab=vss}
C {devices/capa.sym} 1800 -50 0 0 {name=C5 value=5f format="@name @pinlist @value"}
C {devices/lab_pin.sym} 1800 -80 0 0 {name=l67 lab=pc}
C {devices/lab_pin.sym} 1800 -20 0 0 {name=l68 lab=vss}
C {devices/capa.sym} 1900 -50 0 0 {name=C6 value=10f format="@name @pinlist @value"}
C {devices/lab_pin.sym} 1900 -80 0 0 {name=l69 lab=iout}
C {devices/lab_pin.sym} 1900 -20 0 0 {name=l70 lab=vss}
