* anotherm_core: bias cores, start-up and the two rings

.include ring5.sp
.include ring11.sp

.subckt anotherm_core vdd vss en ring_ptat ring_ref
xptat vdd vss en iptat pgp ngp ptat_bias
xconst vdd vss en iconst pgc ngc const_bias
xstart vdd vss en pgp ngp pgc ngc startup

* equal currents at 27 C, so the ratio is 11/5 there
xring_ptat vdd vss en iptat ring_ptat ring5
xring_ref vdd vss en iconst ring_ref ring11

* core to ring routes, estimated
cw_ptat iptat vss 15f
cw_const iconst vss 15f
.ends
