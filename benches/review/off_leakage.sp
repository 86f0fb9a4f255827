anotherm off-state current of every device on a core gate node

.include ../../spice/anotherm_core.sp

* enable shunts and start-up injectors are off in operation; each is listed against its node current
vsup vdda 0 {vdd}
ven en 0 {vdd}
xptat vdda 0 en iptat pgp ngp ptat_bias
xconst vdda 0 en iconst pgc ngc const_bias
xstart vdda 0 en pgp ngp pgc ngc startup
xring_ptat vdda 0 0 iptat ring_ptat ring5
xring_ref vdda 0 0 iconst ring_ref ring11

.control
set num_threads=1
op
let node_ptat = @n.xptat.xmp1.nsg13_lv_pmos[ids]
let node_const = @n.xconst.xmp1.nsg13_lv_pmos[ids]
let shunt_ptat_ppm = abs(@n.xptat.xms2.nsg13_lv_pmos[ids] / node_ptat) * 1e6
let shunt_const_ppm = abs(@n.xconst.xms2.nsg13_lv_pmos[ids] / node_const) * 1e6
let inject_pg_ptat_ppm = abs(@n.xstart.xmjp1.nsg13_lv_pmos[ids] / node_ptat) * 1e6
let inject_ng_ptat_ppm = abs(@n.xstart.xmkp2.nsg13_lv_nmos[ids] / node_ptat) * 1e6
let inject_pg_const_ppm = abs(@n.xstart.xmjc1.nsg13_lv_pmos[ids] / node_const) * 1e6
let inject_ng_const_ppm = abs(@n.xstart.xmkc2.nsg13_lv_nmos[ids] / node_const) * 1e6
let worst_ppm = vecmax(shunt_ptat_ppm) 
let worst_ppm = max(worst_ppm, shunt_const_ppm)
let worst_ppm = max(worst_ppm, inject_pg_ptat_ppm)
let worst_ppm = max(worst_ppm, inject_ng_ptat_ppm)
let worst_ppm = max(worst_ppm, inject_pg_const_ppm)
let worst_ppm = max(worst_ppm, inject_ng_const_ppm)
print shunt_ptat_ppm shunt_const_ppm inject_pg_ptat_ppm inject_ng_ptat_ppm inject_pg_const_ppm inject_ng_const_ppm worst_ppm
.endc
.end
