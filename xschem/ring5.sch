v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -700 -400 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -700 -360 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -700 -320 0 0 {name=p3 lab=en}
C {devices/iopin.sym} -700 -280 0 0 {name=p4 lab=iin}
C {devices/iopin.sym} -700 -240 0 0 {name=p5 lab=out}
T {bias} -420 -480 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 -300 0 0 {name=MPB l=2u w=1u ng=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps"
ad=0.34p as=0.34p pd=2.68u ps=2.68u}
C {devices/lab_pin.sym} -380 -330 0 1 {name=l6 lab=vdd}
C {devices/lab_pin.sym} -380 -270 0 1 {name=l7 lab=pg}
C {devices/lab_pin.sym} -380 -300 0 1 {name=l8 lab=vdd}
C {devices/lab_pin.sym} -420 -300 0 0 {name=l9 lab=pg}
T {pmos starve reference, L 2u for matching} -320 -345 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 -100 0 0 {name=MNM l=2u w=1u ng=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps"
ad=0.34p as=0.34p pd=2.68u ps=2.68u}
C {devices/lab_pin.sym} -380 -130 0 1 {name=l10 lab=pg}
C {devices/lab_pin.sym} -380 -70 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} -380 -100 0 1 {name=l12 lab=vss}
C {devices/lab_pin.sym} -420 -100 0 0 {name=l13 lab=iin}
T {copies iin into MPB} -320 -145 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 100 0 0 {name=MNB l=2u w=1u ng=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps"
ad=0.34p as=0.34p pd=2.68u ps=2.68u}
C {devices/lab_pin.sym} -380 70 0 1 {name=l14 lab=iin}
C {devices/lab_pin.sym} -380 130 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} -380 100 0 1 {name=l16 lab=vss}
C {devices/lab_pin.sym} -420 100 0 0 {name=l17 lab=iin}
T {diode for the core current, L 2u for matching} -320 55 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} -400 300 0 0 {name=CP model=cap_cmim w=20e-6 l=20e-6 spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"}
C {devices/lab_pin.sym} -400 270 0 1 {name=l18 lab=pg}
C {devices/lab_pin.sym} -400 330 0 1 {name=l19 lab=vdd}
T {to vdd, holds vsg under supply ripple} -320 255 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} -400 500 0 0 {name=CN model=cap_cmim w=20e-6 l=20e-6 spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"}
C {devices/lab_pin.sym} -400 470 0 1 {name=l20 lab=iin}
C {devices/lab_pin.sym} -400 530 0 1 {name=l21 lab=vss}
T {to vss, holds vgs under supply ripple} -320 455 0 0 0.18 0.18 {}
T {stage 1 is the enable nand, stages 2 to 5 are copies of stage 2} 0 -560 0 0 0.3 0.3 {}
T {cw1 to cw5 are wire estimates, dropped once the cell is drawn} 0 -520 0 0 0.3 0.3 {}
T {stage 1} -20 -460 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=MPS1 l=2u w=1u ng=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps"
ad=0.34p as=0.34p pd=2.68u ps=2.68u}
C {devices/lab_pin.sym} 20 -330 0 1 {name=l22 lab=vdd}
C {devices/lab_pin.sym} 20 -270 0 1 {name=l23 lab=a1}
C {devices/lab_pin.sym} 20 -300 0 1 {name=l24 lab=vdd}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l25 lab=pg}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=MPI1 l=0.13u w=0.4u ng=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps"
ad=0.136p as=0.136p pd=1.48u ps=1.48u}
C {devices/lab_pin.sym} 20 -130 0 1 {name=l26 lab=a1}
C {devices/lab_pin.sym} 20 -70 0 1 {name=l27 lab=s1}
C {devices/lab_pin.sym} 20 -100 0 1 {name=l28 lab=vdd}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l29 lab=out}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=MNI1 l=0.13u w=0.2u ng=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps"
ad=0.068p as=0.068p pd=1.08u ps=1.08u}
C {devices/lab_pin.sym} 20 70 0 1 {name=l30 lab=s1}
C {devices/lab_pin.sym} 20 130 0 1 {name=l31 lab=b1}
C {devices/lab_pin.sym} 20 100 0 1 {name=l32 lab=vss}
C {devices/lab_pin.sym} -20 100 0 0 {name=l33 lab=out}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=MNS1 l=2u w=1u ng=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps"
ad=0.34p as=0.34p pd=2.68u ps=2.68u}
C {devices/lab_pin.sym} 20 270 0 1 {name=l34 lab=b1}
C {devices/lab_pin.sym} 20 330 0 1 {name=l35 lab=c1}
C {devices/lab_pin.sym} 20 300 0 1 {name=l36 lab=vss}
C {devices/lab_pin.sym} -20 300 0 0 {name=l37 lab=iin}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 500 0 0 {name=MNE l=0.13u w=4u ng=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps"
ad=1.36p as=1.36p pd=8.68u ps=8.68u}
C {devices/lab_pin.sym} 20 470 0 1 {name=l38 lab=c1}
C {devices/lab_pin.sym} 20 530 0 1 {name=l39 lab=vss}
C {devices/lab_pin.sym} 20 500 0 1 {name=l40 lab=vss}
C {devices/lab_pin.sym} -20 500 0 0 {name=l41 lab=en}
T {wide, few mV in series with the starve source} 80 455 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -200 0 0 {name=MPE l=0.13u w=0.15u ng=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps"
ad=0.051p as=0.051p pd=0.98u ps=0.98u}
C {devices/lab_pin.sym} 220 -230 0 1 {name=l42 lab=vdd}
C {devices/lab_pin.sym} 220 -170 0 1 {name=l43 lab=s1}
C {devices/lab_pin.sym} 220 -200 0 1 {name=l44 lab=vdd}
C {devices/lab_pin.sym} 180 -200 0 0 {name=l45 lab=en}
T {minimum, pulls s1 high when en is low} 280 -245 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 200 0 0 0 {name=CL1 model=cap_cmim w=1.83e-6 l=1.83e-6 spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"}
C {devices/lab_pin.sym} 200 -30 0 1 {name=l46 lab=s1}
C {devices/lab_pin.sym} 200 30 0 1 {name=l47 lab=vss}
C {devices/capa.sym} 200 200 0 0 {name=CW1 value=3f
format="@name @pinlist @value"}
C {devices/lab_pin.sym} 200 170 0 1 {name=l48 lab=s1}
C {devices/lab_pin.sym} 200 230 0 1 {name=l49 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 700 0 0 {name=MPL1 l=0.5u w=0.15u ng=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps"
ad=0.051p as=0.051p pd=0.98u ps=0.98u}
C {devices/lab_pin.sym} 20 670 0 1 {name=l50 lab=vdd}
C {devices/lab_pin.sym} 20 730 0 1 {name=l51 lab=u1}
C {devices/lab_pin.sym} 20 700 0 1 {name=l52 lab=vdd}
C {devices/lab_pin.sym} -20 700 0 0 {name=l53 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=MPA1 l=0.13u w=0.3u ng=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps"
ad=0.102p as=0.102p pd=1.28u ps=1.28u}
C {devices/lab_pin.sym} 20 770 0 1 {name=l54 lab=u1}
C {devices/lab_pin.sym} 20 830 0 1 {name=l55 lab=y1}
C {devices/lab_pin.sym} 20 800 0 1 {name=l56 lab=vdd}
C {devices/lab_pin.sym} -20 800 0 0 {name=l57 lab=s1}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 900 0 0 {name=MNA1 l=0.13u w=0.15u ng=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps"
ad=0.051p as=0.051p pd=0.98u ps=0.98u}
C {devices/lab_pin.sym} 20 870 0 1 {name=l58 lab=y1}
C {devices/lab_pin.sym} 20 930 0 1 {name=l59 lab=w1}
C {devices/lab_pin.sym} 20 900 0 1 {name=l60 lab=vss}
C {devices/lab_pin.sym} -20 900 0 0 {name=l61 lab=s1}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1000 0 0 {name=MNL1 l=1u w=0.15u ng=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps"
ad=0.051p as=0.051p pd=0.98u ps=0.98u}
C {devices/lab_pin.sym} 20 970 0 1 {name=l62 lab=w1}
C {devices/lab_pin.sym} 20 1030 0 1 {name=l63 lab=vss}
C {devices/lab_pin.sym} 20 1000 0 1 {name=l64 lab=vss}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l65 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1100 0 0 {name=MPC1 l=0.13u w=0.6u ng=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps"
ad=0.204p as=0.204p pd=1.88u ps=1.88u}
C {devices/lab_pin.sym} 20 1070 0 1 {name=l66 lab=vdd}
C {devices/lab_pin.sym} 20 1130 0 1 {name=l67 lab=vdd}
C {devices/lab_pin.sym} 20 1100 0 1 {name=l68 lab=vdd}
C {devices/lab_pin.sym} -20 1100 0 0 {name=l69 lab=y1}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=MPD1 l=0.13u w=0.6u ng=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps"
ad=0.204p as=0.204p pd=1.88u ps=1.88u}
C {devices/lab_pin.sym} 20 1170 0 1 {name=l70 lab=vdd}
C {devices/lab_pin.sym} 20 1230 0 1 {name=l71 lab=vdd}
C {devices/lab_pin.sym} 20 1200 0 1 {name=l72 lab=vdd}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l73 lab=y1}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1300 0 0 {name=MNC1 l=0.13u w=0.3u ng=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps"
ad=0.102p as=0.102p pd=1.28u ps=1.28u}
C {devices/lab_pin.sym} 20 1270 0 1 {name=l74 lab=vss}
C {devices/lab_pin.sym} 20 1330 0 1 {name=l75 lab=vss}
C {devices/lab_pin.sym} 20 1300 0 1 {name=l76 lab=vss}
C {devices/lab_pin.sym} -20 1300 0 0 {name=l77 lab=y1}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1400 0 0 {name=MND1 l=0.13u w=0.3u ng=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps"
ad=0.102p as=0.102p pd=1.28u ps=1.28u}
C {devices/lab_pin.sym} 20 1370 0 1 {name=l78 lab=vss}
C {devices/lab_pin.sym} 20 1430 0 1 {name=l79 lab=vss}
C {devices/lab_pin.sym} 20 1400 0 1 {name=l80 lab=vss}
C {devices/lab_pin.sym} -20 1400 0 0 {name=l81 lab=y1}
T {stage 2} 430 -460 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 450 -300 0 0 {name=MPS2 l=2u w=1u ng=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps"
ad=0.34p as=0.34p pd=2.68u ps=2.68u}
C {devices/lab_pin.sym} 470 -330 0 1 {name=l82 lab=vdd}
C {devices/lab_pin.sym} 470 -270 0 1 {name=l83 lab=a2}
C {devices/lab_pin.sym} 470 -300 0 1 {name=l84 lab=vdd}
C {devices/lab_pin.sym} 430 -300 0 0 {name=l85 lab=pg}
T {starve, copy of MPB} 530 -345 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 450 -100 0 0 {name=MPI2 l=0.13u w=0.4u ng=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps"
ad=0.136p as=0.136p pd=1.48u ps=1.48u}
C {devices/lab_pin.sym} 470 -130 0 1 {name=l86 lab=a2}
C {devices/lab_pin.sym} 470 -70 0 1 {name=l87 lab=s2}
C {devices/lab_pin.sym} 470 -100 0 1 {name=l88 lab=vdd}
C {devices/lab_pin.sym} 430 -100 0 0 {name=l89 lab=s1}
T {small switch, the starve device sets the current} 530 -145 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 100 0 0 {name=MNI2 l=0.13u w=0.2u ng=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps"
ad=0.068p as=0.068p pd=1.08u ps=1.08u}
C {devices/lab_pin.sym} 470 70 0 1 {name=l90 lab=s2}
C {devices/lab_pin.sym} 470 130 0 1 {name=l91 lab=b2}
C {devices/lab_pin.sym} 470 100 0 1 {name=l92 lab=vss}
C {devices/lab_pin.sym} 430 100 0 0 {name=l93 lab=s1}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 300 0 0 {name=MNS2 l=2u w=1u ng=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps"
ad=0.34p as=0.34p pd=2.68u ps=2.68u}
C {devices/lab_pin.sym} 470 270 0 1 {name=l94 lab=b2}
C {devices/lab_pin.sym} 470 330 0 1 {name=l95 lab=vss}
C {devices/lab_pin.sym} 470 300 0 1 {name=l96 lab=vss}
C {devices/lab_pin.sym} 430 300 0 0 {name=l97 lab=iin}
T {starve, copy of MNB} 530 255 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 650 -200 0 0 {name=MPE2 l=0.13u w=0.15u ng=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps"
ad=0.051p as=0.051p pd=0.98u ps=0.98u}
C {devices/lab_pin.sym} 670 -230 0 1 {name=l98 lab=vdd}
C {devices/lab_pin.sym} 670 -170 0 1 {name=l99 lab=s2}
C {devices/lab_pin.sym} 670 -200 0 1 {name=l100 lab=vdd}
C {devices/lab_pin.sym} 630 -200 0 0 {name=l101 lab=vdd}
T {off, same drain load as MPE} 730 -245 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 650 0 0 0 {name=CL2 model=cap_cmim w=1.83e-6 l=1.83e-6 spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"}
C {devices/lab_pin.sym} 650 -30 0 1 {name=l102 lab=s2}
C {devices/lab_pin.sym} 650 30 0 1 {name=l103 lab=vss}
T {linear load, sets the delay} 730 -45 0 0 0.18 0.18 {}
C {devices/capa.sym} 650 200 0 0 {name=CW2 value=3f
format="@name @pinlist @value"}
C {devices/lab_pin.sym} 650 170 0 1 {name=l104 lab=s2}
C {devices/lab_pin.sym} 650 230 0 1 {name=l105 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 450 700 0 0 {name=MPL2 l=0.5u w=0.15u ng=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps"
ad=0.051p as=0.051p pd=0.98u ps=0.98u}
C {devices/lab_pin.sym} 470 670 0 1 {name=l106 lab=vdd}
C {devices/lab_pin.sym} 470 730 0 1 {name=l107 lab=u2}
C {devices/lab_pin.sym} 470 700 0 1 {name=l108 lab=vdd}
C {devices/lab_pin.sym} 430 700 0 0 {name=l109 lab=vss}
T {always on, limits crowbar current} 530 655 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 450 800 0 0 {name=MPA2 l=0.13u w=0.3u ng=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps"
ad=0.102p as=0.102p pd=1.28u ps=1.28u}
C {devices/lab_pin.sym} 470 770 0 1 {name=l110 lab=u2}
C {devices/lab_pin.sym} 470 830 0 1 {name=l111 lab=y2}
C {devices/lab_pin.sym} 470 800 0 1 {name=l112 lab=vdd}
C {devices/lab_pin.sym} 430 800 0 0 {name=l113 lab=s2}
T {minimum gate, light load on the ring} 530 755 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 900 0 0 {name=MNA2 l=0.13u w=0.15u ng=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps"
ad=0.051p as=0.051p pd=0.98u ps=0.98u}
C {devices/lab_pin.sym} 470 870 0 1 {name=l114 lab=y2}
C {devices/lab_pin.sym} 470 930 0 1 {name=l115 lab=w2}
C {devices/lab_pin.sym} 470 900 0 1 {name=l116 lab=vss}
C {devices/lab_pin.sym} 430 900 0 0 {name=l117 lab=s2}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 1000 0 0 {name=MNL2 l=1u w=0.15u ng=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps"
ad=0.051p as=0.051p pd=0.98u ps=0.98u}
C {devices/lab_pin.sym} 470 970 0 1 {name=l118 lab=w2}
C {devices/lab_pin.sym} 470 1030 0 1 {name=l119 lab=vss}
C {devices/lab_pin.sym} 470 1000 0 1 {name=l120 lab=vss}
C {devices/lab_pin.sym} 430 1000 0 0 {name=l121 lab=vdd}
T {always on, limits crowbar current} 530 955 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 450 1100 0 0 {name=MPC2 l=0.13u w=0.6u ng=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps"
ad=0.204p as=0.204p pd=1.88u ps=1.88u}
C {devices/lab_pin.sym} 470 1070 0 1 {name=l122 lab=vdd}
C {devices/lab_pin.sym} 470 1130 0 1 {name=l123 lab=vdd}
C {devices/lab_pin.sym} 470 1100 0 1 {name=l124 lab=vdd}
C {devices/lab_pin.sym} 430 1100 0 0 {name=l125 lab=y2}
T {gates as in the schmitt input} 530 1055 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 450 1200 0 0 {name=MPD2 l=0.13u w=0.6u ng=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps"
ad=0.204p as=0.204p pd=1.88u ps=1.88u}
C {devices/lab_pin.sym} 470 1170 0 1 {name=l126 lab=vdd}
C {devices/lab_pin.sym} 470 1230 0 1 {name=l127 lab=vdd}
C {devices/lab_pin.sym} 470 1200 0 1 {name=l128 lab=vdd}
C {devices/lab_pin.sym} 430 1200 0 0 {name=l129 lab=y2}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 1300 0 0 {name=MNC2 l=0.13u w=0.3u ng=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps"
ad=0.102p as=0.102p pd=1.28u ps=1.28u}
C {devices/lab_pin.sym} 470 1270 0 1 {name=l130 lab=vss}
C {devices/lab_pin.sym} 470 1330 0 1 {name=l131 lab=vss}
C {devices/lab_pin.sym} 470 1300 0 1 {name=l132 lab=vss}
C {devices/lab_pin.sym} 430 1300 0 0 {name=l133 lab=y2}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 1400 0 0 {name=MND2 l=0.13u w=0.3u ng=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps"
ad=0.102p as=0.102p pd=1.28u ps=1.28u}
C {devices/lab_pin.sym} 470 1370 0 1 {name=l134 lab=vss}
C {devices/lab_pin.sym} 470 1430 0 1 {name=l135 lab=vss}
C {devices/lab_pin.sym} 470 1400 0 1 {name=l136 lab=vss}
C {devices/lab_pin.sym} 430 1400 0 0 {name=l137 lab=y2}
T {stage 3} 880 -460 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -300 0 0 {name=MPS3 l=2u w=1u ng=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps"
ad=0.34p as=0.34p pd=2.68u ps=2.68u}
C {devices/lab_pin.sym} 920 -330 0 1 {name=l138 lab=vdd}
C {devices/lab_pin.sym} 920 -270 0 1 {name=l139 lab=a3}
C {devices/lab_pin.sym} 920 -300 0 1 {name=l140 lab=vdd}
C {devices/lab_pin.sym} 880 -300 0 0 {name=l141 lab=pg}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -100 0 0 {name=MPI3 l=0.13u w=0.4u ng=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps"
ad=0.136p as=0.136p pd=1.48u ps=1.48u}
C {devices/lab_pin.sym} 920 -130 0 1 {name=l142 lab=a3}
C {devices/lab_pin.sym} 920 -70 0 1 {name=l143 lab=s3}
C {devices/lab_pin.sym} 920 -100 0 1 {name=l144 lab=vdd}
C {devices/lab_pin.sym} 880 -100 0 0 {name=l145 lab=s2}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 100 0 0 {name=MNI3 l=0.13u w=0.2u ng=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps"
ad=0.068p as=0.068p pd=1.08u ps=1.08u}
C {devices/lab_pin.sym} 920 70 0 1 {name=l146 lab=s3}
C {devices/lab_pin.sym} 920 130 0 1 {name=l147 lab=b3}
C {devices/lab_pin.sym} 920 100 0 1 {name=l148 lab=vss}
C {devices/lab_pin.sym} 880 100 0 0 {name=l149 lab=s2}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 300 0 0 {name=MNS3 l=2u w=1u ng=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps"
ad=0.34p as=0.34p pd=2.68u ps=2.68u}
C {devices/lab_pin.sym} 920 270 0 1 {name=l150 lab=b3}
C {devices/lab_pin.sym} 920 330 0 1 {name=l151 lab=vss}
C {devices/lab_pin.sym} 920 300 0 1 {name=l152 lab=vss}
C {devices/lab_pin.sym} 880 300 0 0 {name=l153 lab=iin}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -200 0 0 {name=MPE3 l=0.13u w=0.15u ng=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps"
ad=0.051p as=0.051p pd=0.98u ps=0.98u}
C {devices/lab_pin.sym} 1120 -230 0 1 {name=l154 lab=vdd}
C {devices/lab_pin.sym} 1120 -170 0 1 {name=l155 lab=s3}
C {devices/lab_pin.sym} 1120 -200 0 1 {name=l156 lab=vdd}
C {devices/lab_pin.sym} 1080 -200 0 0 {name=l157 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 1100 0 0 0 {name=CL3 model=cap_cmim w=1.83e-6 l=1.83e-6 spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"}
C {devices/lab_pin.sym} 1100 -30 0 1 {name=l158 lab=s3}
C {devices/lab_pin.sym} 1100 30 0 1 {name=l159 lab=vss}
C {devices/capa.sym} 1100 200 0 0 {name=CW3 value=3f
format="@name @pinlist @value"}
C {devices/lab_pin.sym} 1100 170 0 1 {name=l160 lab=s3}
C {devices/lab_pin.sym} 1100 230 0 1 {name=l161 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 700 0 0 {name=MPL3 l=0.5u w=0.15u ng=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps"
ad=0.051p as=0.051p pd=0.98u ps=0.98u}
C {devices/lab_pin.sym} 920 670 0 1 {name=l162 lab=vdd}
C {devices/lab_pin.sym} 920 730 0 1 {name=l163 lab=u3}
C {devices/lab_pin.sym} 920 700 0 1 {name=l164 lab=vdd}
C {devices/lab_pin.sym} 880 700 0 0 {name=l165 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 800 0 0 {name=MPA3 l=0.13u w=0.3u ng=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps"
ad=0.102p as=0.102p pd=1.28u ps=1.28u}
C {devices/lab_pin.sym} 920 770 0 1 {name=l166 lab=u3}
C {devices/lab_pin.sym} 920 830 0 1 {name=l167 lab=y3}
C {devices/lab_pin.sym} 920 800 0 1 {name=l168 lab=vdd}
C {devices/lab_pin.sym} 880 800 0 0 {name=l169 lab=s3}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 900 0 0 {name=MNA3 l=0.13u w=0.15u ng=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps"
ad=0.051p as=0.051p pd=0.98u ps=0.98u}
C {devices/lab_pin.sym} 920 870 0 1 {name=l170 lab=y3}
C {devices/lab_pin.sym} 920 930 0 1 {name=l171 lab=w3}
C {devices/lab_pin.sym} 920 900 0 1 {name=l172 lab=vss}
C {devices/lab_pin.sym} 880 900 0 0 {name=l173 lab=s3}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1000 0 0 {name=MNL3 l=1u w=0.15u ng=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps"
ad=0.051p as=0.051p pd=0.98u ps=0.98u}
C {devices/lab_pin.sym} 920 970 0 1 {name=l174 lab=w3}
C {devices/lab_pin.sym} 920 1030 0 1 {name=l175 lab=vss}
C {devices/lab_pin.sym} 920 1000 0 1 {name=l176 lab=vss}
C {devices/lab_pin.sym} 880 1000 0 0 {name=l177 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1100 0 0 {name=MPC3 l=0.13u w=0.6u ng=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps"
ad=0.204p as=0.204p pd=1.88u ps=1.88u}
C {devices/lab_pin.sym} 920 1070 0 1 {name=l178 lab=vdd}
C {devices/lab_pin.sym} 920 1130 0 1 {name=l179 lab=vdd}
C {devices/lab_pin.sym} 920 1100 0 1 {name=l180 lab=vdd}
C {devices/lab_pin.sym} 880 1100 0 0 {name=l181 lab=y3}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1200 0 0 {name=MPD3 l=0.13u w=0.6u ng=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps"
ad=0.204p as=0.204p pd=1.88u ps=1.88u}
C {devices/lab_pin.sym} 920 1170 0 1 {name=l182 lab=vdd}
C {devices/lab_pin.sym} 920 1230 0 1 {name=l183 lab=vdd}
C {devices/lab_pin.sym} 920 1200 0 1 {name=l184 lab=vdd}
C {devices/lab_pin.sym} 880 1200 0 0 {name=l185 lab=y3}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1300 0 0 {name=MNC3 l=0.13u w=0.3u ng=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps"
ad=0.102p as=0.102p pd=1.28u ps=1.28u}
C {devices/lab_pin.sym} 920 1270 0 1 {name=l186 lab=vss}
C {devices/lab_pin.sym} 920 1330 0 1 {name=l187 lab=vss}
C {devices/lab_pin.sym} 920 1300 0 1 {name=l188 lab=vss}
C {devices/lab_pin.sym} 880 1300 0 0 {name=l189 lab=y3}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1400 0 0 {name=MND3 l=0.13u w=0.3u ng=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps"
ad=0.102p as=0.102p pd=1.28u ps=1.28u}
C {devices/lab_pin.sym} 920 1370 0 1 {name=l190 lab=vss}
C {devices/lab_pin.sym} 920 1430 0 1 {name=l191 lab=vss}
C {devices/lab_pin.sym} 920 1400 0 1 {name=l192 lab=vss}
C {devices/lab_pin.sym} 880 1400 0 0 {name=l193 lab=y3}
T {stage 4} 1330 -460 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1350 -300 0 0 {name=MPS4 l=2u w=1u ng=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps"
ad=0.34p as=0.34p pd=2.68u ps=2.68u}
C {devices/lab_pin.sym} 1370 -330 0 1 {name=l194 lab=vdd}
C {devices/lab_pin.sym} 1370 -270 0 1 {name=l195 lab=a4}
C {devices/lab_pin.sym} 1370 -300 0 1 {name=l196 lab=vdd}
C {devices/lab_pin.sym} 1330 -300 0 0 {name=l197 lab=pg}
C {sg13g2_pr/sg13_lv_pmos.sym} 1350 -100 0 0 {name=MPI4 l=0.13u w=0.4u ng=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps"
ad=0.136p as=0.136p pd=1.48u ps=1.48u}
C {devices/lab_pin.sym} 1370 -130 0 1 {name=l198 lab=a4}
C {devices/lab_pin.sym} 1370 -70 0 1 {name=l199 lab=s4}
C {devices/lab_pin.sym} 1370 -100 0 1 {name=l200 lab=vdd}
C {devices/lab_pin.sym} 1330 -100 0 0 {name=l201 lab=s3}
C {sg13g2_pr/sg13_lv_nmos.sym} 1350 100 0 0 {name=MNI4 l=0.13u w=0.2u ng=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps"
ad=0.068p as=0.068p pd=1.08u ps=1.08u}
C {devices/lab_pin.sym} 1370 70 0 1 {name=l202 lab=s4}
C {devices/lab_pin.sym} 1370 130 0 1 {name=l203 lab=b4}
C {devices/lab_pin.sym} 1370 100 0 1 {name=l204 lab=vss}
C {devices/lab_pin.sym} 1330 100 0 0 {name=l205 lab=s3}
C {sg13g2_pr/sg13_lv_nmos.sym} 1350 300 0 0 {name=MNS4 l=2u w=1u ng=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps"
ad=0.34p as=0.34p pd=2.68u ps=2.68u}
C {devices/lab_pin.sym} 1370 270 0 1 {name=l206 lab=b4}
C {devices/lab_pin.sym} 1370 330 0 1 {name=l207 lab=vss}
C {devices/lab_pin.sym} 1370 300 0 1 {name=l208 lab=vss}
C {devices/lab_pin.sym} 1330 300 0 0 {name=l209 lab=iin}
C {sg13g2_pr/sg13_lv_pmos.sym} 1550 -200 0 0 {name=MPE4 l=0.13u w=0.15u ng=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps"
ad=0.051p as=0.051p pd=0.98u ps=0.98u}
C {devices/lab_pin.sym} 1570 -230 0 1 {name=l210 lab=vdd}
C {devices/lab_pin.sym} 1570 -170 0 1 {name=l211 lab=s4}
C {devices/lab_pin.sym} 1570 -200 0 1 {name=l212 lab=vdd}
C {devices/lab_pin.sym} 1530 -200 0 0 {name=l213 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 1550 0 0 0 {name=CL4 model=cap_cmim w=1.83e-6 l=1.83e-6 spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"}
C {devices/lab_pin.sym} 1550 -30 0 1 {name=l214 lab=s4}
C {devices/lab_pin.sym} 1550 30 0 1 {name=l215 lab=vss}
C {devices/capa.sym} 1550 200 0 0 {name=CW4 value=3f
format="@name @pinlist @value"}
C {devices/lab_pin.sym} 1550 170 0 1 {name=l216 lab=s4}
C {devices/lab_pin.sym} 1550 230 0 1 {name=l217 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1350 700 0 0 {name=MPL4 l=0.5u w=0.15u ng=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps"
ad=0.051p as=0.051p pd=0.98u ps=0.98u}
C {devices/lab_pin.sym} 1370 670 0 1 {name=l218 lab=vdd}
C {devices/lab_pin.sym} 1370 730 0 1 {name=l219 lab=u4}
C {devices/lab_pin.sym} 1370 700 0 1 {name=l220 lab=vdd}
C {devices/lab_pin.sym} 1330 700 0 0 {name=l221 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1350 800 0 0 {name=MPA4 l=0.13u w=0.3u ng=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps"
ad=0.102p as=0.102p pd=1.28u ps=1.28u}
C {devices/lab_pin.sym} 1370 770 0 1 {name=l222 lab=u4}
C {devices/lab_pin.sym} 1370 830 0 1 {name=l223 lab=y4}
C {devices/lab_pin.sym} 1370 800 0 1 {name=l224 lab=vdd}
C {devices/lab_pin.sym} 1330 800 0 0 {name=l225 lab=s4}
C {sg13g2_pr/sg13_lv_nmos.sym} 1350 900 0 0 {name=MNA4 l=0.13u w=0.15u ng=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps"
ad=0.051p as=0.051p pd=0.98u ps=0.98u}
C {devices/lab_pin.sym} 1370 870 0 1 {name=l226 lab=y4}
C {devices/lab_pin.sym} 1370 930 0 1 {name=l227 lab=w4}
C {devices/lab_pin.sym} 1370 900 0 1 {name=l228 lab=vss}
C {devices/lab_pin.sym} 1330 900 0 0 {name=l229 lab=s4}
C {sg13g2_pr/sg13_lv_nmos.sym} 1350 1000 0 0 {name=MNL4 l=1u w=0.15u ng=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps"
ad=0.051p as=0.051p pd=0.98u ps=0.98u}
C {devices/lab_pin.sym} 1370 970 0 1 {name=l230 lab=w4}
C {devices/lab_pin.sym} 1370 1030 0 1 {name=l231 lab=vss}
C {devices/lab_pin.sym} 1370 1000 0 1 {name=l232 lab=vss}
C {devices/lab_pin.sym} 1330 1000 0 0 {name=l233 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1350 1100 0 0 {name=MPC4 l=0.13u w=0.6u ng=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps"
ad=0.204p as=0.204p pd=1.88u ps=1.88u}
C {devices/lab_pin.sym} 1370 1070 0 1 {name=l234 lab=vdd}
C {devices/lab_pin.sym} 1370 1130 0 1 {name=l235 lab=vdd}
C {devices/lab_pin.sym} 1370 1100 0 1 {name=l236 lab=vdd}
C {devices/lab_pin.sym} 1330 1100 0 0 {name=l237 lab=y4}
C {sg13g2_pr/sg13_lv_pmos.sym} 1350 1200 0 0 {name=MPD4 l=0.13u w=0.6u ng=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps"
ad=0.204p as=0.204p pd=1.88u ps=1.88u}
C {devices/lab_pin.sym} 1370 1170 0 1 {name=l238 lab=vdd}
C {devices/lab_pin.sym} 1370 1230 0 1 {name=l239 lab=vdd}
C {devices/lab_pin.sym} 1370 1200 0 1 {name=l240 lab=vdd}
C {devices/lab_pin.sym} 1330 1200 0 0 {name=l241 lab=y4}
C {sg13g2_pr/sg13_lv_nmos.sym} 1350 1300 0 0 {name=MNC4 l=0.13u w=0.3u ng=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps"
ad=0.102p as=0.102p pd=1.28u ps=1.28u}
C {devices/lab_pin.sym} 1370 1270 0 1 {name=l242 lab=vss}
C {devices/lab_pin.sym} 1370 1330 0 1 {name=l243 lab=vss}
C {devices/lab_pin.sym} 1370 1300 0 1 {name=l244 lab=vss}
C {devices/lab_pin.sym} 1330 1300 0 0 {name=l245 lab=y4}
C {sg13g2_pr/sg13_lv_nmos.sym} 1350 1400 0 0 {name=MND4 l=0.13u w=0.3u ng=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps"
ad=0.102p as=0.102p pd=1.28u ps=1.28u}
C {devices/lab_pin.sym} 1370 1370 0 1 {name=l246 lab=vss}
C {devices/lab_pin.sym} 1370 1430 0 1 {name=l247 lab=vss}
C {devices/lab_pin.sym} 1370 1400 0 1 {name=l248 lab=vss}
C {devices/lab_pin.sym} 1330 1400 0 0 {name=l249 lab=y4}
T {stage 5} 1780 -460 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -300 0 0 {name=MPS5 l=2u w=1u ng=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps"
ad=0.34p as=0.34p pd=2.68u ps=2.68u}
C {devices/lab_pin.sym} 1820 -330 0 1 {name=l250 lab=vdd}
C {devices/lab_pin.sym} 1820 -270 0 1 {name=l251 lab=a5}
C {devices/lab_pin.sym} 1820 -300 0 1 {name=l252 lab=vdd}
C {devices/lab_pin.sym} 1780 -300 0 0 {name=l253 lab=pg}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -100 0 0 {name=MPI5 l=0.13u w=0.4u ng=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps"
ad=0.136p as=0.136p pd=1.48u ps=1.48u}
C {devices/lab_pin.sym} 1820 -130 0 1 {name=l254 lab=a5}
C {devices/lab_pin.sym} 1820 -70 0 1 {name=l255 lab=out}
C {devices/lab_pin.sym} 1820 -100 0 1 {name=l256 lab=vdd}
C {devices/lab_pin.sym} 1780 -100 0 0 {name=l257 lab=s4}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 100 0 0 {name=MNI5 l=0.13u w=0.2u ng=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps"
ad=0.068p as=0.068p pd=1.08u ps=1.08u}
C {devices/lab_pin.sym} 1820 70 0 1 {name=l258 lab=out}
C {devices/lab_pin.sym} 1820 130 0 1 {name=l259 lab=b5}
C {devices/lab_pin.sym} 1820 100 0 1 {name=l260 lab=vss}
C {devices/lab_pin.sym} 1780 100 0 0 {name=l261 lab=s4}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 300 0 0 {name=MNS5 l=2u w=1u ng=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps"
ad=0.34p as=0.34p pd=2.68u ps=2.68u}
C {devices/lab_pin.sym} 1820 270 0 1 {name=l262 lab=b5}
C {devices/lab_pin.sym} 1820 330 0 1 {name=l263 lab=vss}
C {devices/lab_pin.sym} 1820 300 0 1 {name=l264 lab=vss}
C {devices/lab_pin.sym} 1780 300 0 0 {name=l265 lab=iin}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -200 0 0 {name=MPE5 l=0.13u w=0.15u ng=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps"
ad=0.051p as=0.051p pd=0.98u ps=0.98u}
C {devices/lab_pin.sym} 2020 -230 0 1 {name=l266 lab=vdd}
C {devices/lab_pin.sym} 2020 -170 0 1 {name=l267 lab=out}
C {devices/lab_pin.sym} 2020 -200 0 1 {name=l268 lab=vdd}
C {devices/lab_pin.sym} 1980 -200 0 0 {name=l269 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 2000 0 0 0 {name=CL5 model=cap_cmim w=1.83e-6 l=1.83e-6 spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"}
C {devices/lab_pin.sym} 2000 -30 0 1 {name=l270 lab=out}
C {devices/lab_pin.sym} 2000 30 0 1 {name=l271 lab=vss}
C {devices/capa.sym} 2000 200 0 0 {name=CW5 value=3f
format="@name @pinlist @value"}
C {devices/lab_pin.sym} 2000 170 0 1 {name=l272 lab=out}
C {devices/lab_pin.sym} 2000 230 0 1 {name=l273 lab=vss}
T {tap, drives the level buffer} 1820 700 0 0 0.2 0.2 {}
T {dummy load, a copy of the level buffer input} 0 620 0 0 0.25 0.25 {}
