v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -700 -400 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -700 -360 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -700 -320 0 0 {name=p3 lab=iin}
C {devices/iopin.sym} -700 -280 0 0 {name=p4 lab=pg}
T {input diode, also the nmos starve gate} -20 -480 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -300 0 0 {name=MNB l=0.5u w=1u ng=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps"
ad=0.34p as=0.34p pd=2.68u ps=2.68u}
C {devices/lab_pin.sym} 20 -330 0 1 {name=l1 lab=iin}
C {devices/lab_pin.sym} 20 -270 0 1 {name=l2 lab=vss}
C {devices/lab_pin.sym} 20 -300 0 1 {name=l3 lab=vss}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l4 lab=iin}
T {two thirds of the starve devices: the stages run 1.5 times the core current} 80 -345 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 300 -300 0 0 {name=CN model=cap_cmim w=20e-6 l=20e-6 spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"}
C {devices/lab_pin.sym} 300 -330 0 1 {name=l5 lab=iin}
C {devices/lab_pin.sym} 300 -270 0 1 {name=l6 lab=vss}
T {to vss, holds vgs under supply ripple} 380 -345 0 0 0.18 0.18 {}
T {cascoded mirror into the pmos diode} -20 -180 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MNM l=0.5u w=1.5u ng=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps"
ad=0.51p as=0.51p pd=3.68u ps=3.68u}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l7 lab=m}
C {devices/lab_pin.sym} 20 30 0 1 {name=l8 lab=vss}
C {devices/lab_pin.sym} 20 0 0 1 {name=l9 lab=vss}
C {devices/lab_pin.sym} -20 0 0 0 {name=l10 lab=iin}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -100 0 0 {name=MNC l=0.5u w=1.5u ng=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps"
ad=0.51p as=0.51p pd=3.68u ps=3.68u}
C {devices/lab_pin.sym} 20 -130 0 1 {name=l11 lab=pg}
C {devices/lab_pin.sym} 20 -70 0 1 {name=l12 lab=m}
C {devices/lab_pin.sym} 20 -100 0 1 {name=l13 lab=vss}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l14 lab=nc}
T {holds the mirror drain one vgs up, as on the diode} 80 -145 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 100 0 0 {name=MPB l=0.5u w=4u ng=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps"
ad=1.36p as=1.36p pd=8.68u ps=8.68u}
C {devices/lab_pin.sym} 20 70 0 1 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 20 130 0 1 {name=l16 lab=pg}
C {devices/lab_pin.sym} 20 100 0 1 {name=l17 lab=vdd}
C {devices/lab_pin.sym} -20 100 0 0 {name=l18 lab=pg}
T {same device as the pmos starve} 80 55 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 300 100 0 0 {name=CP model=cap_cmim w=20e-6 l=20e-6 spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"}
C {devices/lab_pin.sym} 300 70 0 1 {name=l19 lab=pg}
C {devices/lab_pin.sym} 300 130 0 1 {name=l20 lab=vdd}
T {to vdd, holds vsg under supply ripple} 380 55 0 0 0.18 0.18 {}
C {devices/capa.sym} 300 250 0 0 {name=CW1 value=10f
format="@name @pinlist @value"}
C {devices/lab_pin.sym} 300 220 0 1 {name=l21 lab=pg}
C {devices/lab_pin.sym} 300 280 0 1 {name=l22 lab=vss}
T {pg route along the stages, estimated} 380 205 0 0 0.18 0.18 {}
T {cascode gate, two diodes at the mirror's density} -20 380 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 500 0 0 {name=MPX l=0.5u w=1u ng=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps"
ad=0.34p as=0.34p pd=2.68u ps=2.68u}
C {devices/lab_pin.sym} 20 470 0 1 {name=l23 lab=vdd}
C {devices/lab_pin.sym} 20 530 0 1 {name=l24 lab=nc}
C {devices/lab_pin.sym} 20 500 0 1 {name=l25 lab=vdd}
C {devices/lab_pin.sym} -20 500 0 0 {name=l26 lab=pg}
T {quarter copy of the ring current} 80 455 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MNX2 l=0.5u w=0.375u ng=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps"
ad=0.128p as=0.128p pd=1.43u ps=1.43u}
C {devices/lab_pin.sym} 20 570 0 1 {name=l27 lab=nc}
C {devices/lab_pin.sym} 20 630 0 1 {name=l28 lab=x}
C {devices/lab_pin.sym} 20 600 0 1 {name=l29 lab=vss}
C {devices/lab_pin.sym} -20 600 0 0 {name=l30 lab=nc}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 700 0 0 {name=MNX1 l=0.5u w=0.375u ng=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps"
ad=0.128p as=0.128p pd=1.43u ps=1.43u}
C {devices/lab_pin.sym} 20 670 0 1 {name=l31 lab=x}
C {devices/lab_pin.sym} 20 730 0 1 {name=l32 lab=vss}
C {devices/lab_pin.sym} 20 700 0 1 {name=l33 lab=vss}
C {devices/lab_pin.sym} -20 700 0 0 {name=l34 lab=x}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 500 0 0 {name=MPK l=40u w=0.15u ng=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps"
ad=0.051p as=0.051p pd=0.98u ps=0.98u}
C {devices/lab_pin.sym} 320 470 0 1 {name=l35 lab=vdd}
C {devices/lab_pin.sym} 320 530 0 1 {name=l36 lab=nc}
C {devices/lab_pin.sym} 320 500 0 1 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 280 500 0 0 {name=l38 lab=vss}
T {always on, about 0.1 uA; without it the cascode loop can rest at zero current} 380 455 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 300 650 0 0 {name=CC model=cap_cmim w=5e-6 l=5e-6 spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"}
C {devices/lab_pin.sym} 300 620 0 1 {name=l39 lab=nc}
C {devices/lab_pin.sym} 300 680 0 1 {name=l40 lab=vss}
T {to vss, as the nmos gates} 380 605 0 0 0.18 0.18 {}
