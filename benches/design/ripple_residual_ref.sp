anotherm reference ring pull by detuned supply ripple on the filtered ring, ring and buffer apart

.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.include ../../build/netlist/ptat_bias.spice
.include ../../build/netlist/const_bias.spice
.include ../../build/netlist/startup.spice
.include ../../build/netlist/ring_stage.spice
.include ../../build/netlist/ring_bias.spice
.include ../../build/netlist/level_buffer.spice
.include ../../spice/ring11.sp
.temp -25.5
.param vdd = 1.2
.param ripple_period = {6.4n / 1.02}

* ring11 with a filter of its own size
.subckt ring11_filter vdd vss en iin out length=11.4u side=45e-6
xfilter_r vdd vr vss rppd w=1u l={length} b=0
xfilter_c vr vss cap_cmim w={side} l={side}
xring vr vss en iin out ring11_bare
.ends

* ring11 of spice/ring11.sp without its filter
.subckt ring11_bare vr vss en iin out
xbias vr vss iin pg ring_bias
xs1  vr vss en s11 s1  t1  pg iin ring_stage
xs2  vr vss vr s1  s2  t2  pg iin ring_stage
xs3  vr vss vr s2  s3  t3  pg iin ring_stage
xs4  vr vss vr s3  s4  t4  pg iin ring_stage
xs5  vr vss vr s4  s5  t5  pg iin ring_stage
xs6  vr vss vr s5  s6  t6  pg iin ring_stage
xs7  vr vss vr s6  s7  t7  pg iin ring_stage
xs8  vr vss vr s7  s8  t8  pg iin ring_stage
xs9  vr vss vr s8  s9  t9  pg iin ring_stage
xs10 vr vss vr s9  s10 t10 pg iin ring_stage
xs11 vr vss vr s10 s11 out pg iin ring_stage
.ends

* the cores on vcore, the ring on vring, the level buffer on vbuf
.subckt unit vbuf vcore vring en clk out length=11.4u side=45e-6
xptat vcore 0 en iptat pgp ngp ptat_bias
xconst vcore 0 en iin pgc ngc const_bias
xstart vcore 0 en pgp ngp pgc ngc startup
cw_ptat iptat 0 15f
cw_const iin 0 15f
xload vcore 0 iptat pgl ring_bias
xring vring 0 en iin out ring11_filter length={length} side={side}
xbuf vbuf 0 out clk level_buffer
cclk clk 0 20f
.ends

vsup vsup 0 pwl(0 0 20n {vdd})
vripple vsup vnoisy pulse(-15m 15m 0 100p 100p {ripple_period / 2 - 100p} {ripple_period})
ven en_drive 0 pwl(0 0 0.1u 0 0.1001u {vdd})

* q quiet
rq vsup vq 5
ren_q en_drive en_q 1k
cen_q en_q 0 20f
xq vq vq vq en_q clk_q out_q unit

* a every block rippled, as in the circuit
ra vnoisy va 5
ren_a en_drive en_a 1k
cen_a en_a 0 20f
xa va va va en_a clk_a out_a unit

* f ring on a quiet supply, cores and level buffer rippled
rf vnoisy vf 5
rfq vsup vfq 5
ren_f en_drive en_f 1k
cen_f en_f 0 20f
xf vf vf vfq en_f clk_f out_f unit

* m every block rippled, the filter at 3 kohm and 6 pf
rm vnoisy vm 5
ren_m en_drive en_m 1k
cen_m en_m 0 20f
xm vm vm vm en_m clk_m out_m unit side=64e-6

.option method=gear reltol=1e-4
.control
set num_threads=1
save clk_q clk_a clk_f clk_m out_q out_a out_f out_m

* start-up ends before 1.5 us, then a window of 1.2 us
tran 100p 2.7u uic
write ripple_residual.raw
.endc
.end
