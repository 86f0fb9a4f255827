anotherm reference ring pull by detuned supply ripple, ring supply quiet, sine ripple and rc filters

.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.include ../../build/netlist/ptat_bias.spice
.include ../../build/netlist/const_bias.spice
.include ../../build/netlist/startup.spice
.include ../../build/netlist/ring_stage.spice
.include ../../build/netlist/ring_bias.spice
.include ../../build/netlist/level_buffer.spice
.temp 27.75
.param vdd = 1.2
.param ripple_period = {6.4n / 1.02}

* the ring's bias and stages on vring, the cores on vcore, the level buffer on vbuf
.subckt unit vbuf vcore vring en clk s1 iin
xptat vcore 0 en iptat pgp ngp ptat_bias
xconst vcore 0 en iin pgc ngc const_bias
xstart vcore 0 en pgp ngp pgc ngc startup
cw_ptat iptat 0 15f
cw_const iin 0 15f
xload vcore 0 iptat pgl ring_bias
xbias vring 0 iin pg ring_bias
xs1 vring 0 en s11 s1 t1 pg iin ring_stage
xs2 vring 0 vring s1 s2 t2 pg iin ring_stage
xs3 vring 0 vring s2 s3 t3 pg iin ring_stage
xs4 vring 0 vring s3 s4 t4 pg iin ring_stage
xs5 vring 0 vring s4 s5 t5 pg iin ring_stage
xs6 vring 0 vring s5 s6 t6 pg iin ring_stage
xs7 vring 0 vring s6 s7 t7 pg iin ring_stage
xs8 vring 0 vring s7 s8 t8 pg iin ring_stage
xs9 vring 0 vring s8 s9 t9 pg iin ring_stage
xs10 vring 0 vring s9 s10 t10 pg iin ring_stage
xs11 vring 0 vring s10 s11 out pg iin ring_stage
xbuf vbuf 0 out clk level_buffer
cclk clk 0 20f
.ends

vsup vsup 0 pwl(0 0 20n {vdd})
vripple vsup vnoisy pulse(-15m 15m 0 100p 100p {ripple_period / 2 - 100p} {ripple_period})
vsine vsup vsined sin(0 15m {1 / ripple_period})
ven en_drive 0 pwl(0 0 0.1u 0 0.1001u {vdd})

* q quiet
rq vsup vq 5
ren_q en_drive en_q 1k
cen_q en_q 0 20f
xq vq vq vq en_q clk_q s1_q iin_q unit

* a every block rippled
ra vnoisy va 5
ren_a en_drive en_a 1k
cen_a en_a 0 20f
xa va va va en_a clk_a s1_a iin_a unit

* f ring on a quiet supply, cores and buffer rippled
rf vnoisy vf 5
rfq vsup vfq 5
ren_f en_drive en_f 1k
cen_f en_f 0 20f
xf vf vf vfq en_f clk_f s1_f iin_f unit

* j a sine of the same 30 mv peak to peak, the fundamental alone
rj vsined vj 5
ren_j en_drive en_j 1k
cen_j en_j 0 20f
xj vj vj vj en_j clk_j s1_j iin_j unit

* g ring supply through 1 kohm with 1 pf to vss
rg vnoisy vg 5
ren_g en_drive en_g 1k
cen_g en_g 0 20f
xrg vg vgr 0 rppd w=1u l=3.6u b=0
xcg vgr 0 cap_cmim w=26e-6 l=26e-6
xg vg vg vgr en_g clk_g s1_g iin_g unit

* h ring supply through 2 kohm with 2 pf to vss
rh vnoisy vh 5
ren_h en_drive en_h 1k
cen_h en_h 0 20f
xrh vh vhr 0 rppd w=1u l=7.5u b=0
xch vhr 0 cap_cmim w=36.5e-6 l=36.5e-6
xh vh vh vhr en_h clk_h s1_h iin_h unit

.option method=gear reltol=1e-4
.control
set num_threads=1
save clk_q clk_a clk_f clk_j clk_g clk_h s1_q s1_a s1_f s1_j s1_g s1_h vgr vhr vq i(rq) i(rg) i(rh)

* start-up ends before 1.5 us, then a window of 1.2 us
tran 100p 2.7u uic
write ripple_filter.raw
.endc
.end
