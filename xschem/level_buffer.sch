v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -500 -400 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -500 -360 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -500 -320 0 0 {name=p3 lab=in}
C {devices/iopin.sym} -500 -280 0 0 {name=p4 lab=out}
T {starved input inverter, also placed on every untapped ring stage} -220 -480 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -300 0 0 {name=MPL l=0.5u w=0.15u ng=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps"
ad=0.051p as=0.051p pd=0.98u ps=0.98u}
C {devices/lab_pin.sym} -180 -330 0 1 {name=l5 lab=vdd}
C {devices/lab_pin.sym} -180 -270 0 1 {name=l6 lab=u}
C {devices/lab_pin.sym} -180 -300 0 1 {name=l7 lab=vdd}
C {devices/lab_pin.sym} -220 -300 0 0 {name=l8 lab=vss}
T {always on, limits crowbar current} -120 -345 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -200 0 0 {name=MPA l=0.13u w=0.3u ng=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps"
ad=0.102p as=0.102p pd=1.28u ps=1.28u}
C {devices/lab_pin.sym} -180 -230 0 1 {name=l9 lab=u}
C {devices/lab_pin.sym} -180 -170 0 1 {name=l10 lab=y}
C {devices/lab_pin.sym} -180 -200 0 1 {name=l11 lab=vdd}
C {devices/lab_pin.sym} -220 -200 0 0 {name=l12 lab=in}
T {minimum gate, light load on the ring} -120 -245 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 -100 0 0 {name=MNA l=0.13u w=0.15u ng=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps"
ad=0.051p as=0.051p pd=0.98u ps=0.98u}
C {devices/lab_pin.sym} -180 -130 0 1 {name=l13 lab=y}
C {devices/lab_pin.sym} -180 -70 0 1 {name=l14 lab=w}
C {devices/lab_pin.sym} -180 -100 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} -220 -100 0 0 {name=l16 lab=in}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 0 0 0 {name=MNL l=1u w=0.15u ng=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps"
ad=0.051p as=0.051p pd=0.98u ps=0.98u}
C {devices/lab_pin.sym} -180 -30 0 1 {name=l17 lab=w}
C {devices/lab_pin.sym} -180 30 0 1 {name=l18 lab=vss}
C {devices/lab_pin.sym} -180 0 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} -220 0 0 0 {name=l20 lab=vdd}
T {always on, limits crowbar current} -120 -45 0 0 0.18 0.18 {}
T {schmitt} 250 -480 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -300 0 0 {name=MP1 l=0.13u w=0.6u ng=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps"
ad=0.204p as=0.204p pd=1.88u ps=1.88u}
C {devices/lab_pin.sym} 320 -330 0 1 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 320 -270 0 1 {name=l22 lab=a}
C {devices/lab_pin.sym} 320 -300 0 1 {name=l23 lab=vdd}
C {devices/lab_pin.sym} 280 -300 0 0 {name=l24 lab=y}
T {twice the nmos width for a centred trip} 380 -345 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -200 0 0 {name=MP2 l=0.13u w=0.6u ng=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps"
ad=0.204p as=0.204p pd=1.88u ps=1.88u}
C {devices/lab_pin.sym} 320 -230 0 1 {name=l25 lab=a}
C {devices/lab_pin.sym} 320 -170 0 1 {name=l26 lab=x}
C {devices/lab_pin.sym} 320 -200 0 1 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 280 -200 0 0 {name=l28 lab=y}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -100 0 0 {name=MN2 l=0.13u w=0.3u ng=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps"
ad=0.102p as=0.102p pd=1.28u ps=1.28u}
C {devices/lab_pin.sym} 320 -130 0 1 {name=l29 lab=x}
C {devices/lab_pin.sym} 320 -70 0 1 {name=l30 lab=b}
C {devices/lab_pin.sym} 320 -100 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} 280 -100 0 0 {name=l32 lab=y}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=MN1 l=0.13u w=0.3u ng=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps"
ad=0.102p as=0.102p pd=1.28u ps=1.28u}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l33 lab=b}
C {devices/lab_pin.sym} 320 30 0 1 {name=l34 lab=vss}
C {devices/lab_pin.sym} 320 0 0 1 {name=l35 lab=vss}
C {devices/lab_pin.sym} 280 0 0 0 {name=l36 lab=y}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -250 0 0 {name=MP3 l=0.13u w=0.2u ng=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps"
ad=0.068p as=0.068p pd=1.08u ps=1.08u}
C {devices/lab_pin.sym} 620 -280 0 1 {name=l37 lab=a}
C {devices/lab_pin.sym} 620 -220 0 1 {name=l38 lab=vss}
C {devices/lab_pin.sym} 620 -250 0 1 {name=l39 lab=vdd}
C {devices/lab_pin.sym} 580 -250 0 0 {name=l40 lab=x}
T {weak feedback, sets the hysteresis} 680 -295 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -50 0 0 {name=MN3 l=0.13u w=0.2u ng=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps"
ad=0.068p as=0.068p pd=1.08u ps=1.08u}
C {devices/lab_pin.sym} 620 -80 0 1 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 620 -20 0 1 {name=l42 lab=b}
C {devices/lab_pin.sym} 620 -50 0 1 {name=l43 lab=vss}
C {devices/lab_pin.sym} 580 -50 0 0 {name=l44 lab=x}
T {output} 950 -480 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -300 0 0 {name=MP4 l=0.13u w=2u ng=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps"
ad=0.68p as=0.68p pd=4.68u ps=4.68u}
C {devices/lab_pin.sym} 1020 -330 0 1 {name=l45 lab=vdd}
C {devices/lab_pin.sym} 1020 -270 0 1 {name=l46 lab=out}
C {devices/lab_pin.sym} 1020 -300 0 1 {name=l47 lab=vdd}
C {devices/lab_pin.sym} 980 -300 0 0 {name=l48 lab=x}
T {edges below 200 ps into 20 fF} 1080 -345 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -100 0 0 {name=MN4 l=0.13u w=1u ng=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps"
ad=0.34p as=0.34p pd=2.68u ps=2.68u}
C {devices/lab_pin.sym} 1020 -130 0 1 {name=l49 lab=out}
C {devices/lab_pin.sym} 1020 -70 0 1 {name=l50 lab=vss}
C {devices/lab_pin.sym} 1020 -100 0 1 {name=l51 lab=vss}
C {devices/lab_pin.sym} 980 -100 0 0 {name=l52 lab=x}
