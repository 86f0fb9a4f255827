anotherm reference ring pull by detuned supply ripple, level buffer on a filtered supply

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
.subckt ring11_filter vdd vss en iin out vr length=11.4u side=45e-6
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

* the cores and ring on vdd; the level buffer on the ring's filtered supply (vr), on a
* filter of its own (own) or on vdd (vdd)
.subckt unit vdd en clk out buffer=0
xptat vdd 0 en iptat pgp ngp ptat_bias
xconst vdd 0 en iin pgc ngc const_bias
xstart vdd 0 en pgp ngp pgc ngc startup
cw_ptat iptat 0 15f
cw_const iin 0 15f
xload vdd 0 iptat pgl ring_bias
xring vdd 0 en iin out vr ring11_filter
xbuffer_r vdd vb 0 rppd w=1u l=11.4u b=0
xbuffer_c vb 0 cap_cmim w=36.5e-6 l=36.5e-6
vpick_vr vr vb_vr 0
vpick_own vb vb_own 0
xbuf vbuf 0 out clk level_buffer
rpick_vdd vdd vbuf {buffer == 0 ? 1e-3 : 1e12}
rpick_vr vb_vr vbuf {buffer == 1 ? 1e-3 : 1e12}
rpick_own vb_own vbuf {buffer == 2 ? 1e-3 : 1e12}
cclk clk 0 20f
.ends

vsup vsup 0 pwl(0 0 20n {vdd})
vripple vsup vnoisy pulse(-15m 15m 0 100p 100p {ripple_period / 2 - 100p} {ripple_period})
ven en_drive 0 pwl(0 0 0.1u 0 0.1001u {vdd})

* q quiet
rq vsup vq 5
ren_q en_drive en_q 1k
cen_q en_q 0 20f
xq vq en_q clk_q out_q unit

* a every block rippled, as in the circuit
ra vnoisy va 5
ren_a en_drive en_a 1k
cen_a en_a 0 20f
xa va en_a clk_a out_a unit

* v level buffer on the ring's filtered supply
rv vnoisy vv 5
ren_v en_drive en_v 1k
cen_v en_v 0 20f
xv vv en_v clk_v out_v unit buffer=1

* w level buffer on 3 kohm and 2 pf of its own
rw vnoisy vw 5
ren_w en_drive en_w 1k
cen_w en_w 0 20f
xw vw en_w clk_w out_w unit buffer=2

.option method=gear reltol=1e-4
.control
set num_threads=1
save clk_q clk_a clk_v clk_w out_q out_a out_v out_w

* start-up ends before 1.5 us, then a window of 1.2 us
tran 100p 2.7u uic
write ripple_buffer.raw
.endc
.end
