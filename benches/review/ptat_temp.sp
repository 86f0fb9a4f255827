anotherm ptat_bias from -40 to 125 C, diode voltage in thermal voltages

.include ../../spice/anotherm_core.sp

vsup vdda 0 {vdd}
ven en 0 {vdd}
xptat vdda 0 en iptat pgp ngp ptat_bias
xconst vdda 0 en iconst pgc ngc const_bias
xstart vdda 0 en pgp ngp pgc ngc startup
vmeter_ptat iptat iptat_ring 0
xring_ptat vdda 0 0 iptat_ring ring_ptat ring5
xring_ref vdda 0 0 iconst ring_ref ring11

.control
set num_threads=1
* a temperature sweep starts each point from the last one; a fresh op at each
* temperature stops at node pgc or pgp somewhere from -40 to 5 C
dc temp 125 -40 -5
let temps = 125 - vector(34) * 5
let thermal = 8.617333e-5 * (temps + 273.15)
let current = i(vmeter_ptat)
let diode_ut = (v(vdda) - v(pgp)) / thermal
let pair_ut = (v(xptat.ns) - v(ngp)) / thermal
* straight line through the end points, deviation in percent of the current at 25 C
let slope = (current[0] - current[33]) / 165
let line = current[33] + slope * (temps + 40)
let deviation = (current - line) / current[20] * 100
let diode_min_ut = vecmin(diode_ut)
let pair_vds_min_ut = vecmin(pair_ut)
let line_deviation_pct = vecmax(abs(deviation))
let current_m40_ua = current[33] * 1e6
let current_25_ua = current[20] * 1e6
let current_125_ua = current[0] * 1e6
print diode_min_ut pair_vds_min_ut line_deviation_pct current_m40_ua current_25_ua current_125_ua
.endc
.end
