v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {each core: a pg copy is compared with an ng copy, and while the ng copy wins both gate nodes are driven} -400 -560 0 0 0.3 0.3 {}
T {sense is 1/2 of a pair unit against a 1/8 mirror copy, so release needs a ratio of 4, not an absolute current} -400 -520 0 0 0.3 0.3 {}
T {en inverter} -400 -470 0 0 0.2 0.2 {}
T {ptat core sense, 1/2 unit} -120 -470 0 0 0.2 0.2 {}
T {1/8 of the ptat mirror} -120 -170 0 0 0.2 0.2 {}
T {holds sense low while disabled} 180 -170 0 0 0.2 0.2 {}
T {each injector is of the type opposite to its node, so it is held off with a reverse gate voltage, which keeps leakage at fast, 125 C far below 0.1%} 780 -470 0 0 0.2 0.2 {}
T {const core sense, 1/2 unit} -120 230 0 0 0.2 0.2 {}
T {1/8 of the const mirror} -120 530 0 0 0.2 0.2 {}
T {estimated wire loads, dropped once drawn} 1400 -170 0 0 0.2 0.2 {}
C {devices/iopin.sym} -380 -400 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -380 -360 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -380 -320 0 0 {name=p3 lab=en}
C {devices/iopin.sym} -380 -280 0 0 {name=p4 lab=pgp}
C {devices/iopin.sym} -380 -240 0 0 {name=p5 lab=ngp}
C {devices/iopin.sym} -380 -200 0 0 {name=p6 lab=pgc}
C {devices/iopin.sym} -380 -160 0 0 {name=p7 lab=ngc}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -400 0 0 {name=MI1 l=0.5u w=0.5u ng=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps"
ad=0.17p as=0.17p pd=1.68u ps=1.68u}
C {devices/lab_pin.sym} -280 -430 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -320 -400 0 0 {name=l2 lab=en}
C {devices/lab_pin.sym} -280 -370 0 0 {name=l3 lab=enb}
C {devices/lab_pin.sym} -280 -400 0 0 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 -250 0 0 {name=MI2 l=0.5u w=0.5u ng=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps"
ad=0.17p as=0.17p pd=1.68u ps=1.68u}
C {devices/lab_pin.sym} -280 -280 0 0 {name=l5 lab=enb}
C {devices/lab_pin.sym} -320 -250 0 0 {name=l6 lab=en}
C {devices/lab_pin.sym} -280 -220 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} -280 -250 0 0 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 -400 0 0 {name=MSP l=2u w=16u ng=2 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps"
ad=5.44p as=5.44p pd=33.4u ps=33.4u}
C {devices/lab_pin.sym} -80 -430 0 0 {name=l9 lab=vdd}
C {devices/lab_pin.sym} -120 -400 0 0 {name=l10 lab=pgp}
C {devices/lab_pin.sym} -80 -370 0 0 {name=l11 lab=sp}
C {devices/lab_pin.sym} -80 -400 0 0 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 -100 0 0 {name=MDP l=8u w=1u ng=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps"
ad=0.34p as=0.34p pd=2.68u ps=2.68u}
C {devices/lab_pin.sym} -80 -130 0 0 {name=l13 lab=sp}
C {devices/lab_pin.sym} -120 -100 0 0 {name=l14 lab=ngp}
C {devices/lab_pin.sym} -80 -70 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} -80 -100 0 0 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -100 0 0 {name=MCP l=0.5u w=0.5u ng=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps"
ad=0.17p as=0.17p pd=1.68u ps=1.68u}
C {devices/lab_pin.sym} 220 -130 0 0 {name=l17 lab=sp}
C {devices/lab_pin.sym} 180 -100 0 0 {name=l18 lab=enb}
C {devices/lab_pin.sym} 220 -70 0 0 {name=l19 lab=vss}
C {devices/lab_pin.sym} 220 -100 0 0 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -400 0 0 {name=MTP1 l=0.5u w=0.5u ng=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps"
ad=0.17p as=0.17p pd=1.68u ps=1.68u}
C {devices/lab_pin.sym} 520 -430 0 0 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 480 -400 0 0 {name=l22 lab=sp}
C {devices/lab_pin.sym} 520 -370 0 0 {name=l23 lab=tp}
C {devices/lab_pin.sym} 520 -400 0 0 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -250 0 0 {name=MTP2 l=0.5u w=0.5u ng=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps"
ad=0.17p as=0.17p pd=1.68u ps=1.68u}
C {devices/lab_pin.sym} 520 -280 0 0 {name=l25 lab=tp}
C {devices/lab_pin.sym} 480 -250 0 0 {name=l26 lab=sp}
C {devices/lab_pin.sym} 520 -220 0 0 {name=l27 lab=vss}
C {devices/lab_pin.sym} 520 -250 0 0 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -250 0 0 {name=MJP1 l=1u w=0.5u ng=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps"
ad=0.17p as=0.17p pd=1.68u ps=1.68u}
C {devices/lab_pin.sym} 820 -280 0 0 {name=l29 lab=pgp}
C {devices/lab_pin.sym} 780 -250 0 0 {name=l30 lab=sp}
C {devices/lab_pin.sym} 820 -220 0 0 {name=l31 lab=jp}
C {devices/lab_pin.sym} 820 -250 0 0 {name=l32 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -100 0 0 {name=MJP2 l=1u w=0.5u ng=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps"
ad=0.17p as=0.17p pd=1.68u ps=1.68u}
C {devices/lab_pin.sym} 820 -130 0 0 {name=l33 lab=jp}
C {devices/lab_pin.sym} 780 -100 0 0 {name=l34 lab=en}
C {devices/lab_pin.sym} 820 -70 0 0 {name=l35 lab=vss}
C {devices/lab_pin.sym} 820 -100 0 0 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -400 0 0 {name=MKP1 l=1u w=0.5u ng=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps"
ad=0.17p as=0.17p pd=1.68u ps=1.68u}
C {devices/lab_pin.sym} 1120 -430 0 0 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 1080 -400 0 0 {name=l38 lab=enb}
C {devices/lab_pin.sym} 1120 -370 0 0 {name=l39 lab=kp}
C {devices/lab_pin.sym} 1120 -400 0 0 {name=l40 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -250 0 0 {name=MKP2 l=1u w=0.5u ng=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps"
ad=0.17p as=0.17p pd=1.68u ps=1.68u}
C {devices/lab_pin.sym} 1120 -280 0 0 {name=l41 lab=kp}
C {devices/lab_pin.sym} 1080 -250 0 0 {name=l42 lab=tp}
C {devices/lab_pin.sym} 1120 -220 0 0 {name=l43 lab=ngp}
C {devices/lab_pin.sym} 1120 -250 0 0 {name=l44 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 300 0 0 {name=MSC l=4u w=3u ng=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps"
ad=1.02p as=1.02p pd=6.68u ps=6.68u}
C {devices/lab_pin.sym} -80 270 0 0 {name=l45 lab=vdd}
C {devices/lab_pin.sym} -120 300 0 0 {name=l46 lab=pgc}
C {devices/lab_pin.sym} -80 330 0 0 {name=l47 lab=sc}
C {devices/lab_pin.sym} -80 300 0 0 {name=l48 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 600 0 0 {name=MDC l=4u w=1u ng=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps"
ad=0.34p as=0.34p pd=2.68u ps=2.68u}
C {devices/lab_pin.sym} -80 570 0 0 {name=l49 lab=sc}
C {devices/lab_pin.sym} -120 600 0 0 {name=l50 lab=ngc}
C {devices/lab_pin.sym} -80 630 0 0 {name=l51 lab=vss}
C {devices/lab_pin.sym} -80 600 0 0 {name=l52 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 600 0 0 {name=MCC l=0.5u w=0.5u ng=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps"
ad=0.17p as=0.17p pd=1.68u ps=1.68u}
C {devices/lab_pin.sym} 220 570 0 0 {name=l53 lab=sc}
C {devices/lab_pin.sym} 180 600 0 0 {name=l54 lab=enb}
C {devices/lab_pin.sym} 220 630 0 0 {name=l55 lab=vss}
C {devices/lab_pin.sym} 220 600 0 0 {name=l56 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 300 0 0 {name=MTC1 l=0.5u w=0.5u ng=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps"
ad=0.17p as=0.17p pd=1.68u ps=1.68u}
C {devices/lab_pin.sym} 520 270 0 0 {name=l57 lab=vdd}
C {devices/lab_pin.sym} 480 300 0 0 {name=l58 lab=sc}
C {devices/lab_pin.sym} 520 330 0 0 {name=l59 lab=tc}
C {devices/lab_pin.sym} 520 300 0 0 {name=l60 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 450 0 0 {name=MTC2 l=0.5u w=0.5u ng=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps"
ad=0.17p as=0.17p pd=1.68u ps=1.68u}
C {devices/lab_pin.sym} 520 420 0 0 {name=l61 lab=tc}
C {devices/lab_pin.sym} 480 450 0 0 {name=l62 lab=sc}
C {devices/lab_pin.sym} 520 480 0 0 {name=l63 lab=vss}
C {devices/lab_pin.sym} 520 450 0 0 {name=l64 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 450 0 0 {name=MJC1 l=1u w=0.5u ng=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps"
ad=0.17p as=0.17p pd=1.68u ps=1.68u}
C {devices/lab_pin.sym} 820 420 0 0 {name=l65 lab=pgc}
C {devices/lab_pin.sym} 780 450 0 0 {name=l66 lab=sc}
C {devices/lab_pin.sym} 820 480 0 0 {name=l67 lab=jc}
C {devices/lab_pin.sym} 820 450 0 0 {name=l68 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 600 0 0 {name=MJC2 l=1u w=0.5u ng=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps"
ad=0.17p as=0.17p pd=1.68u ps=1.68u}
C {devices/lab_pin.sym} 820 570 0 0 {name=l69 lab=jc}
C {devices/lab_pin.sym} 780 600 0 0 {name=l70 lab=en}
C {devices/lab_pin.sym} 820 630 0 0 {name=l71 lab=vss}
C {devices/lab_pin.sym} 820 600 0 0 {name=l72 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 300 0 0 {name=MKC1 l=1u w=0.5u ng=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps"
ad=0.17p as=0.17p pd=1.68u ps=1.68u}
C {devices/lab_pin.sym} 1120 270 0 0 {name=l73 lab=vdd}
C {devices/lab_pin.sym} 1080 300 0 0 {name=l74 lab=enb}
C {devices/lab_pin.sym} 1120 330 0 0 {name=l75 lab=kc}
C {devices/lab_pin.sym} 1120 300 0 0 {name=l76 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 450 0 0 {name=MKC2 l=1u w=0.5u ng=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps"
ad=0.17p as=0.17p pd=1.68u ps=1.68u}
C {devices/lab_pin.sym} 1120 420 0 0 {name=l77 lab=kc}
C {devices/lab_pin.sym} 1080 450 0 0 {name=l78 lab=tc}
C {devices/lab_pin.sym} 1120 480 0 0 {name=l79 lab=ngc}
C {devices/lab_pin.sym} 1120 450 0 0 {name=l80 lab=vss}
C {devices/capa.sym} 1400 -50 0 0 {name=C1 value=5f format="@name @pinlist @value"}
C {devices/lab_pin.sym} 1400 -80 0 0 {name=l81 lab=sp}
C {devices/lab_pin.sym} 1400 -20 0 0 {name=l82 lab=vss}
C {devices/capa.sym} 1500 -50 0 0 {name=C2 value=5f format="@name @pinlist @value"}
C {devices/lab_pin.sym} 1500 -80 0 0 {name=l83 lab=sc}
C {devices/lab_pin.sym} 1500 -20 0 0 {name=l84 lab=vss}
C {devices/capa.sym} 1600 -50 0 0 {name=C3 value=5f format="@name @pinlist @value"}
C {devices/lab_pin.sym} 1600 -80 0 0 {name=l85 lab=tp}
C {devices/lab_pin.sym} 1600 -20 0 0 {name=l86 lab=vss}
C {devices/capa.sym} 1700 -50 0 0 {name=C4 value=5f format="@name @pinlist @value"}
C {devices/lab_pin.sym} 1700 -80 0 0 {name=l87 lab=tc}
C {devices/lab_pin.sym} 1700 -20 0 0 {name=l88 lab=vss}
