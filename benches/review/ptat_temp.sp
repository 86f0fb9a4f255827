anotherm ptat_bias from -40 to 125 C, diode voltage in thermal voltages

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
op
let temps = vector(34) * 5 - 40
let current = vector(34)
let diode_ut = vector(34)
let pair_ut = vector(34)
let index = 0
foreach t -40 -35 -30 -25 -20 -15 -10 -5 0 5 10 15 20 25 30 35 40 45 50 55 60 65 70 75 80 85 90 95 100 105 110 115 120 125
  option temp=$t
  op
  let thermal = 8.617333e-5 * ($t + 273.15)
  let diode = v(vdda) - v(pgp)
  let pair = v(xptat.ns) - v(ngp)
  set thermal = $&thermal
  set current = $&i(vmeter_ptat)
  set diode = $&diode
  set pair = $&pair
  setplot op1
  let current[index] = $current
  let diode_ut[index] = $diode / $thermal
  let pair_ut[index] = $pair / $thermal
  let index = index + 1
end
* straight line through the end points, deviation in percent of the current at 27 C
let slope = (current[33] - current[0]) / 165
let line = current[0] + slope * (temps + 40)
let deviation = (current - line) / current[13] * 100
let diode_min_ut = vecmin(diode_ut)
let pair_vds_min_ut = vecmin(pair_ut)
let line_deviation_pct = vecmax(abs(deviation))
let current_m40_ua = current[0] * 1e6
let current_27_ua = current[13] * 1e6
let current_125_ua = current[33] * 1e6
print diode_min_ut pair_vds_min_ut line_deviation_pct current_m40_ua current_27_ua current_125_ua
.endc
.end
