v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -700 -400 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -700 -360 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -700 -320 0 0 {name=p3 lab=en}
C {devices/iopin.sym} -700 -280 0 0 {name=p4 lab=in}
C {devices/iopin.sym} -700 -240 0 0 {name=p5 lab=out}
C {devices/iopin.sym} -700 -200 0 0 {name=p6 lab=tap}
C {devices/iopin.sym} -700 -160 0 0 {name=p7 lab=pg}
C {devices/iopin.sym} -700 -120 0 0 {name=p8 lab=ng}
T {starved inverter} -20 -480 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=MPS l=0.5u w=4u ng=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps"
ad=1.36p as=1.36p pd=8.68u ps=8.68u}
C {devices/lab_pin.sym} 20 -330 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 20 -270 0 1 {name=l2 lab=a}
C {devices/lab_pin.sym} 20 -300 0 1 {name=l3 lab=vdd}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l4 lab=pg}
T {starve, same as the bias diode; W/L 8 for a low vdsat, short for little charge on a} 80 -345 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=MPI l=0.13u w=1.2u ng=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps"
ad=0.408p as=0.408p pd=3.08u ps=3.08u}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l5 lab=a}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l6 lab=out}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l7 lab=vdd}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l8 lab=in}
T {switch, wide so that the starve device and not the input edge sets the current} 80 -245 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -100 0 0 {name=MNI l=0.13u w=0.6u ng=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps"
ad=0.204p as=0.204p pd=1.88u ps=1.88u}
C {devices/lab_pin.sym} 20 -130 0 1 {name=l9 lab=out}
C {devices/lab_pin.sym} 20 -70 0 1 {name=l10 lab=b}
C {devices/lab_pin.sym} 20 -100 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l12 lab=in}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MNS l=0.5u w=1.5u ng=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps"
ad=0.51p as=0.51p pd=3.68u ps=3.68u}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l13 lab=b}
C {devices/lab_pin.sym} 20 30 0 1 {name=l14 lab=c}
C {devices/lab_pin.sym} 20 0 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} -20 0 0 0 {name=l16 lab=ng}
T {starve, same as the input diode} 80 -45 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=MNE l=0.13u w=4u ng=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps"
ad=1.36p as=1.36p pd=8.68u ps=8.68u}
C {devices/lab_pin.sym} 20 70 0 1 {name=l17 lab=c}
C {devices/lab_pin.sym} 20 130 0 1 {name=l18 lab=vss}
C {devices/lab_pin.sym} 20 100 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} -20 100 0 0 {name=l20 lab=en}
T {enable, wide so it drops a few mV; en on vdd in every stage but the first} 80 55 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -200 0 0 {name=MPE l=0.13u w=0.15u ng=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps"
ad=0.051p as=0.051p pd=0.98u ps=0.98u}
C {devices/lab_pin.sym} 320 -230 0 1 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 320 -170 0 1 {name=l22 lab=out}
C {devices/lab_pin.sym} 320 -200 0 1 {name=l23 lab=vdd}
C {devices/lab_pin.sym} 280 -200 0 0 {name=l24 lab=en}
T {pulls out high while en is low} 380 -245 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 300 0 0 0 {name=CL model=cap_cmim w=1.14e-6 l=1.14e-6 spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"}
C {devices/lab_pin.sym} 300 -30 0 1 {name=l25 lab=out}
C {devices/lab_pin.sym} 300 30 0 1 {name=l26 lab=vss}
T {smallest mim, linear part of the load} 380 -45 0 0 0.18 0.18 {}
C {devices/capa.sym} 300 150 0 0 {name=CW value=7f
format="@name @pinlist @value"}
C {devices/lab_pin.sym} 300 120 0 1 {name=l27 lab=out}
C {devices/lab_pin.sym} 300 180 0 1 {name=l28 lab=vss}
T {wire estimate, dropped once the cell is drawn} 380 105 0 0 0.18 0.18 {}
T {copy of the level buffer input; out of the last stage is the tap} 0 320 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=MPL l=0.5u w=0.15u ng=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps"
ad=0.051p as=0.051p pd=0.98u ps=0.98u}
C {devices/lab_pin.sym} 20 370 0 1 {name=l29 lab=vdd}
C {devices/lab_pin.sym} 20 430 0 1 {name=l30 lab=u}
C {devices/lab_pin.sym} 20 400 0 1 {name=l31 lab=vdd}
C {devices/lab_pin.sym} -20 400 0 0 {name=l32 lab=vss}
T {always on, limits crowbar current} 80 355 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 500 0 0 {name=MPA l=0.13u w=0.3u ng=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps"
ad=0.102p as=0.102p pd=1.28u ps=1.28u}
C {devices/lab_pin.sym} 20 470 0 1 {name=l33 lab=u}
C {devices/lab_pin.sym} 20 530 0 1 {name=l34 lab=tap}
C {devices/lab_pin.sym} 20 500 0 1 {name=l35 lab=vdd}
C {devices/lab_pin.sym} -20 500 0 0 {name=l36 lab=out}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MNA l=0.13u w=0.15u ng=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps"
ad=0.051p as=0.051p pd=0.98u ps=0.98u}
C {devices/lab_pin.sym} 20 570 0 1 {name=l37 lab=tap}
C {devices/lab_pin.sym} 20 630 0 1 {name=l38 lab=w}
C {devices/lab_pin.sym} 20 600 0 1 {name=l39 lab=vss}
C {devices/lab_pin.sym} -20 600 0 0 {name=l40 lab=out}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 700 0 0 {name=MNL l=1u w=0.15u ng=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps"
ad=0.051p as=0.051p pd=0.98u ps=0.98u}
C {devices/lab_pin.sym} 20 670 0 1 {name=l41 lab=w}
C {devices/lab_pin.sym} 20 730 0 1 {name=l42 lab=vss}
C {devices/lab_pin.sym} 20 700 0 1 {name=l43 lab=vss}
C {devices/lab_pin.sym} -20 700 0 0 {name=l44 lab=vdd}
T {always on, limits crowbar current} 80 655 0 0 0.18 0.18 {}
T {gate load of the buffer's schmitt stage} 400 320 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 400 0 0 {name=MPC l=0.13u w=0.6u ng=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps"
ad=0.204p as=0.204p pd=1.88u ps=1.88u}
C {devices/lab_pin.sym} 420 370 0 1 {name=l45 lab=vdd}
C {devices/lab_pin.sym} 420 430 0 1 {name=l46 lab=vdd}
C {devices/lab_pin.sym} 420 400 0 1 {name=l47 lab=vdd}
C {devices/lab_pin.sym} 380 400 0 0 {name=l48 lab=tap}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 500 0 0 {name=MPD l=0.13u w=0.6u ng=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps"
ad=0.204p as=0.204p pd=1.88u ps=1.88u}
C {devices/lab_pin.sym} 420 470 0 1 {name=l49 lab=vdd}
C {devices/lab_pin.sym} 420 530 0 1 {name=l50 lab=vdd}
C {devices/lab_pin.sym} 420 500 0 1 {name=l51 lab=vdd}
C {devices/lab_pin.sym} 380 500 0 0 {name=l52 lab=tap}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 600 0 0 {name=MNC l=0.13u w=0.3u ng=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps"
ad=0.102p as=0.102p pd=1.28u ps=1.28u}
C {devices/lab_pin.sym} 420 570 0 1 {name=l53 lab=vss}
C {devices/lab_pin.sym} 420 630 0 1 {name=l54 lab=vss}
C {devices/lab_pin.sym} 420 600 0 1 {name=l55 lab=vss}
C {devices/lab_pin.sym} 380 600 0 0 {name=l56 lab=tap}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 700 0 0 {name=MND l=0.13u w=0.3u ng=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps"
ad=0.102p as=0.102p pd=1.28u ps=1.28u}
C {devices/lab_pin.sym} 420 670 0 1 {name=l57 lab=vss}
C {devices/lab_pin.sym} 420 730 0 1 {name=l58 lab=vss}
C {devices/lab_pin.sym} 420 700 0 1 {name=l59 lab=vss}
C {devices/lab_pin.sym} 380 700 0 0 {name=l60 lab=tap}
