v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {strong-inversion beta multiplier, PMOS pair K = 4, I = 2 (1 - 1/sqrt 4)^2 / (beta R^2)} -400 -560 0 0 0.4 0.4 {}
T {rsil value sets the inversion level and the curvature of the ratio} -400 -520 0 0 0.3 0.3 {}
T {diode unit, IC near 6, L 4u for matching} -120 -470 0 0 0.2 0.2 {}
T {K = 4 units} 180 -470 0 0 0.2 0.2 {}
T {rsil as drawn, 40 segments of 61.7 um in series, each with its two heads} 200 -640 0 0 0.2 0.2 {}
T {cascode, this drain follows vdd} -120 -170 0 0 0.2 0.2 {}
T {mirror, MN2 a plain diode, L 8u for matching} -120 30 0 0 0.2 0.2 {}
T {cascode, L 4u: its output conductance sets much of the supply shift, its gate area the start-up time} 180 -170 0 0 0.2 0.2 {}
T {1/2 unit feeds the cascode bias} 480 -470 0 0 0.2 0.2 {}
T {narrow diode sets x from 0.2 V at -40 C to 0.33 V at 125 C} 480 -170 0 0 0.2 0.2 {}
T {one unit, 2.7 uA out} 780 -470 0 0 0.2 0.2 {}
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
C {sg13g2_pr/sg13_lv_pmos.sym} -100 -400 0 0 {name=MP1 l=4u w=8u ng=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps"
ad=2.72p as=2.72p pd=16.68u ps=16.68u}
C {devices/lab_pin.sym} -80 -430 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -120 -400 0 0 {name=l2 lab=pg}
C {devices/lab_pin.sym} -80 -370 0 0 {name=l3 lab=pg}
C {devices/lab_pin.sym} -80 -400 0 0 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -400 0 0 {name=MP2 l=4u w=32u ng=4 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps"
ad=10.88p as=10.88p pd=64.68u ps=64.68u}
C {devices/lab_pin.sym} 220 -430 0 0 {name=l5 lab=ns}
C {devices/lab_pin.sym} 180 -400 0 0 {name=l6 lab=pg}
C {devices/lab_pin.sym} 220 -370 0 0 {name=l7 lab=ng}
C {devices/lab_pin.sym} 220 -400 0 0 {name=l8 lab=vdd}
C {sg13g2_pr/rsil.sym} 200 -560 0 0 {name=R1[39:0] w=0.5u l=61.7u model=rsil body=vss spiceprefix=X b=0
format="@spiceprefix@name @pinlist @body @model w=@w l=@l b=@b"}
C {devices/lab_pin.sym} 200 -590 0 0 {name=l9 lab=vdd,r[38:0]}
C {devices/lab_pin.sym} 200 -530 0 0 {name=l10 lab=r[38:0],ns}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 -100 0 0 {name=MN1C l=4u w=16u ng=2 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps"
ad=5.44p as=5.44p pd=32.68u ps=32.68u}
C {devices/lab_pin.sym} -80 -130 0 0 {name=l11 lab=pg}
C {devices/lab_pin.sym} -120 -100 0 0 {name=l12 lab=nc}
C {devices/lab_pin.sym} -80 -70 0 0 {name=l13 lab=x}
C {devices/lab_pin.sym} -80 -100 0 0 {name=l14 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 100 0 0 {name=MN1 l=8u w=16u ng=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps"
ad=5.44p as=5.44p pd=32.68u ps=32.68u}
C {devices/lab_pin.sym} -80 70 0 0 {name=l15 lab=x}
C {devices/lab_pin.sym} -120 100 0 0 {name=l16 lab=ng}
C {devices/lab_pin.sym} -80 130 0 0 {name=l17 lab=vss}
C {devices/lab_pin.sym} -80 100 0 0 {name=l18 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 100 0 0 {name=MN2 l=8u w=16u ng=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps"
ad=5.44p as=5.44p pd=32.68u ps=32.68u}
C {devices/lab_pin.sym} 220 70 0 0 {name=l23 lab=ng}
C {devices/lab_pin.sym} 180 100 0 0 {name=l24 lab=ng}
C {devices/lab_pin.sym} 220 130 0 0 {name=l25 lab=vss}
C {devices/lab_pin.sym} 220 100 0 0 {name=l26 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -400 0 0 {name=MPB l=4u w=4u ng=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps"
ad=1.36p as=1.36p pd=8.68u ps=8.68u}
C {devices/lab_pin.sym} 520 -430 0 0 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 480 -400 0 0 {name=l28 lab=pg}
C {devices/lab_pin.sym} 520 -370 0 0 {name=l29 lab=nc}
C {devices/lab_pin.sym} 520 -400 0 0 {name=l30 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -100 0 0 {name=MNB l=4u w=0.4u ng=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps"
ad=0.136p as=0.136p pd=1.48u ps=1.48u}
C {devices/lab_pin.sym} 520 -130 0 0 {name=l31 lab=nc}
C {devices/lab_pin.sym} 480 -100 0 0 {name=l32 lab=nc}
C {devices/lab_pin.sym} 520 -70 0 0 {name=l33 lab=vss}
C {devices/lab_pin.sym} 520 -100 0 0 {name=l34 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -400 0 0 {name=MPO l=4u w=8u ng=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps"
ad=2.72p as=2.72p pd=16.68u ps=16.68u}
C {devices/lab_pin.sym} 820 -430 0 0 {name=l35 lab=vdd}
C {devices/lab_pin.sym} 780 -400 0 0 {name=l36 lab=pg}
C {devices/lab_pin.sym} 820 -370 0 0 {name=l37 lab=od}
C {devices/lab_pin.sym} 820 -400 0 0 {name=l38 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -250 0 0 {name=MPOC l=1u w=48u ng=8 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps"
ad=16.3p as=16.3p pd=100u ps=100u}
C {devices/lab_pin.sym} 820 -280 0 0 {name=l39 lab=od}
C {devices/lab_pin.sym} 780 -250 0 0 {name=l40 lab=pc}
C {devices/lab_pin.sym} 820 -220 0 0 {name=l41 lab=iout}
C {devices/lab_pin.sym} 820 -250 0 0 {name=l42 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -100 0 0 {name=MNPB l=4u w=2u ng=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps"
ad=0.68p as=0.68p pd=4.68u ps=4.68u}
C {devices/lab_pin.sym} 1120 -130 0 0 {name=l43 lab=pc}
C {devices/lab_pin.sym} 1080 -100 0 0 {name=l44 lab=ng}
C {devices/lab_pin.sym} 1120 -70 0 0 {name=l45 lab=vss}
C {devices/lab_pin.sym} 1120 -100 0 0 {name=l46 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -400 0 0 {name=MPPB l=20u w=0.7u ng=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps"
ad=0.238p as=0.238p pd=2.08u ps=2.08u}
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
