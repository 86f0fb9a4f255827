v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 80 -60 80 60 {}
L 4 80 60 -80 60 {}
L 4 -80 60 -80 -60 {}
L 4 -20 -80 -20 -60 {}
L 4 20 -80 20 -60 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 20 -80 20 {}
L 4 80 -20 100 -20 {}
L 4 80 20 100 20 {}
L 4 -40 60 -40 80 {}
L 4 0 60 0 80 {}
B 5 -22.5 -82.5 -17.5 -77.5 {name=vdd dir=inout}
B 5 17.5 -82.5 22.5 -77.5 {name=vss dir=inout}
B 5 -102.5 17.5 -97.5 22.5 {name=en dir=inout}
B 5 -102.5 -22.5 -97.5 -17.5 {name=in dir=inout}
B 5 97.5 -22.5 102.5 -17.5 {name=out dir=inout}
B 5 97.5 17.5 102.5 22.5 {name=tap dir=inout}
B 5 -42.5 77.5 -37.5 82.5 {name=pg dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=ng dir=inout}
T {@symname} -40 -10 0 0 0.3 0.3 {}
T {@name} 40 -78 0 0 0.2 0.2 {}
T {vdd} -24 -56 0 0 0.2 0.2 {}
T {vss} 16 -56 0 0 0.2 0.2 {}
T {en} -75 14 0 0 0.2 0.2 {}
T {in} -75 -26 0 0 0.2 0.2 {}
T {out} 75 -26 0 1 0.2 0.2 {}
T {tap} 75 14 0 1 0.2 0.2 {}
T {pg} -46 44 0 0 0.2 0.2 {}
T {ng} -6 44 0 0 0.2 0.2 {}
