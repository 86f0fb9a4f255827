anotherm core output currents against vdda, each loaded by its ring input

.include ../../spice/anotherm_core.sp

* rings held stopped so that the operating point is a true dc one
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
option temp=27
alter vsup dc=1.08
op
set iptat_low = $&i(vmeter_ptat)
set iconst_low = $&i(vmeter_const)
alter vsup dc=1.2
op
set iptat_nom = $&i(vmeter_ptat)
set iconst_nom = $&i(vmeter_const)
alter vsup dc=1.32
op
set iptat_high = $&i(vmeter_ptat)
set iconst_high = $&i(vmeter_const)
let iptat_ua = $iptat_nom * 1e6
let iconst_ua = $iconst_nom * 1e6
let iptat_change_pct = ($iptat_high / $iptat_low - 1) * 100
let iconst_change_pct = ($iconst_high / $iconst_low - 1) * 100
let ratio_change_pct = (($iptat_high / $iconst_high) / ($iptat_low / $iconst_low) - 1) * 100
print iptat_ua iconst_ua iptat_change_pct iconst_change_pct ratio_change_pct
.endc
.end
