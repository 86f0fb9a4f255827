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
L 4 20 60 20 80 {}
L 4 -100 0 -80 0 {}
L 4 80 0 100 0 {}
B 5 -22.5 -82.5 -17.5 -77.5 {name=vdd dir=inout}
B 5 17.5 77.5 22.5 82.5 {name=vss dir=inout}
B 5 -102.5 -2.5 -97.5 2.5 {name=iin dir=inout}
B 5 97.5 -2.5 102.5 2.5 {name=pg dir=inout}
T {@symname} -40 -10 0 0 0.3 0.3 {}
T {@name} 40 -78 0 0 0.2 0.2 {}
T {vdd} -24 -56 0 0 0.2 0.2 {}
T {vss} 16 44 0 0 0.2 0.2 {}
T {iin} -75 -4 0 0 0.2 0.2 {}
T {pg} 75 -6 0 1 0.2 0.2 {}
