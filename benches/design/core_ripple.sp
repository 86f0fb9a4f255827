anotherm bias core currents under 30 mV square supply ripple at 156.25 MHz, rippled and quiet copy

* each copy feeds the ring input cells alone, so only the cores' share of the ripple shift is seen
vsup vsup 0 {vdd}
ven en 0 {vdd}

vripple vsup vnoisy pulse(-15m 15m 0 100p 100p 3.1n 6.4n)
rsup_on vnoisy vdda_on 5
xptat_on vdda_on 0 en iptat_on pgp_on ngp_on ptat_bias
xconst_on vdda_on 0 en iconst_on pgc_on ngc_on const_bias
xstart_on vdda_on 0 en pgp_on ngp_on pgc_on ngc_on startup
vmeter_ptat_on iptat_on ring_ptat_on 0
vmeter_const_on iconst_on ring_const_on 0
xbias_ptat_on vdda_on 0 ring_ptat_on pg_ptat_on ring_bias
xbias_const_on vdda_on 0 ring_const_on pg_const_on ring_bias

rsup_off vsup vdda_off 5
xptat_off vdda_off 0 en iptat_off pgp_off ngp_off ptat_bias
xconst_off vdda_off 0 en iconst_off pgc_off ngc_off const_bias
xstart_off vdda_off 0 en pgp_off ngp_off pgc_off ngc_off startup
vmeter_ptat_off iptat_off ring_ptat_off 0
vmeter_const_off iconst_off ring_const_off 0
xbias_ptat_off vdda_off 0 ring_ptat_off pg_ptat_off ring_bias
xbias_const_off vdda_off 0 ring_const_off pg_const_off ring_bias

.option method=gear reltol=1e-4
.control
set num_threads=1
tran 20p 1000n

* 62 whole ripple periods after 600 ns of settling
meas tran ptat_on avg i(vmeter_ptat_on) from=603.2n to=1000n
meas tran ptat_off avg i(vmeter_ptat_off) from=603.2n to=1000n
meas tran const_on avg i(vmeter_const_on) from=603.2n to=1000n
meas tran const_off avg i(vmeter_const_off) from=603.2n to=1000n
let ptat_change_pct = (ptat_on / ptat_off - 1) * 100
let const_change_pct = (const_on / const_off - 1) * 100
let ratio_change_pct = ((ptat_on / const_on) / (ptat_off / const_off) - 1) * 100
print ptat_change_pct const_change_pct ratio_change_pct
.endc
.end
