anotherm start-up of both bias cores after enable, current into each ring

.include ../spice/anotherm_core.sp

* supply through its source impedance, en from a driver with a real edge
vsup vsup 0 {vdd}
rsup vsup vdda 5
vhold en_hold 0 0
ven en_drive en_hold pwl(0 0 0.1u 0 0.1001u {vdd})
ren en_drive en 1k
cen en 0 20f

xcore vdda 0 en ring_ptat ring_ref anotherm_core
* each ring drives a level buffer input
xload_ptat vdda 0 ring_ptat buf_ptat level_buffer
xload_ref vdda 0 ring_ref buf_ref level_buffer
cbuf_ptat buf_ptat 0 20f
cbuf_ref buf_ref 0 20f

* replicas of the ring bias cells, outside the circuit; the dc sweep of their inputs turns
* the voltage of each ring input node into the current that the ring takes. The include
* serves a configuration where ring_bias is no listed cell, as under the extracted core.
.include ../build/netlist/ring_bias.spice
vreplica replica 0 0
vreplica_supply replica_supply 0 {vdd}
vmeter_ptat replica replica_ptat 0
vmeter_const replica replica_const 0
xreplica_ptat replica_supply 0 replica_ptat replica_pg_ptat ring_bias
xreplica_const replica_supply 0 replica_const replica_pg_const ring_bias

* reads the bench temperature
rtemp rtemp 0 1
.csparam supply_level = {vdd}

* a fresh operating point with both cores off fails at slow, -40 C, where nodes between off
* devices see only femtoamperes; 1e12 ohm to ground on every node (1.2 pA) defines them
.option method=gear reltol=1e-3 rshunt=1e12
.control
set num_threads=1
save v(vdda) v(xcore.iptat) v(xcore.iconst) v(xcore.xstart.sp) v(xcore.xstart.sc) i(vmeter_ptat) i(vmeter_const)

* a 2 ns step limit ends in 'timestep too small' once the rings run
tran 100p 2.7u
let supply = v(vdda)
let ptat_ring = v(xcore.iptat)
let const_ring = v(xcore.iconst)
let ptat_sense = v(xcore.xstart.sp)
let const_sense = v(xcore.xstart.sc)
write startup.raw supply ptat_ring ptat_sense const_ring const_sense

* replicas, on their own supply. The core is unpowered meanwhile, because the sweep's first
* operating point would otherwise solve the disabled core, which fails at slow, -40 C on the
* extraction when a start-up fault holds the core off.
alter vsup dc = 0
dc vreplica -0.1 1.35 0.5m
let ptat_replica = i(vmeter_ptat)
let const_replica = i(vmeter_const)
write replica.raw ptat_replica const_replica
alter vsup dc = $&supply_level

* operating point with en high. A fresh one fails at slow, -40 C, so it is swept down in
* temperature from 130 C and each point starts from the last.
let bench_temp = @rtemp[temp]
let steps = ceil((130 - bench_temp) / 5)
let step = (bench_temp - 130) / steps
alter vhold dc = $&supply_level
dc temp 130 $&bench_temp $&step
let ptat_ring = v(xcore.iptat)
let const_ring = v(xcore.iconst)
write operating.raw ptat_ring const_ring
.endc
.end
