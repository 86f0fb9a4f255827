anotherm bias core output currents from -40 to 125 C, each loaded by its ring input

.include ../../spice/anotherm_core.sp

* rings held stopped so that each point is a true dc one
vsup vdda 0 {vdd}
ven en 0 {vdd}
xptat vdda 0 en iptat pgp ngp ptat_bias
xconst vdda 0 en iconst pgc ngc const_bias
xstart vdda 0 en pgp ngp pgc ngc startup
vmeter_ptat iptat iptat_ring 0
vmeter_const iconst iconst_ring 0
xring_ptat vdda 0 0 iptat_ring ring_ptat ring5
xring_ref vdda 0 0 iconst_ring ring_ref ring11

.control
set num_threads=1
* a sweep starts each point from the last; a fresh op fails at some cold points
dc temp 125 -40 -1
wrdata core_temp.txt i(vmeter_ptat) i(vmeter_const)
let iptat_27_ua = i(vmeter_ptat)[98] * 1e6
let iconst_27_ua = i(vmeter_const)[98] * 1e6
let ratio_27 = iptat_27_ua / iconst_27_ua
print iptat_27_ua iconst_27_ua ratio_27
.endc
.end
