anotherm ptat ring pull by detuned supply ripple, one variant a copy, against a quiet copy

.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.include ../../build/netlist/ptat_bias.spice
.include ../../build/netlist/const_bias.spice
.include ../../build/netlist/startup.spice
.include ../../build/netlist/ring_stage.spice
.include ../../build/netlist/ring_bias.spice
.include ../../build/netlist/level_buffer.spice
.temp -4.25
.param vdd = 1.2
.param ripple_period = {6.4n / 1.02}

* ring5 as in spice/ring5.sp with pg and the first stage brought out; the cores sit on their
* own supply pin so that a variant can keep them quiet
.subckt unit vdd vcore en clk s1 pg iin
xptat vcore 0 en iin pgp ngp ptat_bias
xconst vcore 0 en iconst pgc ngc const_bias
xstart vcore 0 en pgp ngp pgc ngc startup
cw_ptat iin 0 15f
cw_const iconst 0 15f
xload vcore 0 iconst pgl ring_bias
xbias vdd 0 iin pg ring_bias
xs1 vdd 0 en  s5 s1 t1  pg iin ring_stage
xs2 vdd 0 vdd s1 s2 t2  pg iin ring_stage
xs3 vdd 0 vdd s2 s3 t3  pg iin ring_stage
xs4 vdd 0 vdd s3 s4 t4  pg iin ring_stage
xs5 vdd 0 vdd s4 s5 out pg iin ring_stage
xbuf vdd 0 out clk level_buffer
cclk clk 0 20f
.ends

vsup vsup 0 pwl(0 0 20n {vdd})
vripple vsup vnoisy pulse(-15m 15m 0 100p 100p {ripple_period / 2 - 100p} {ripple_period})
ven en_drive 0 pwl(0 0 0.1u 0 0.1001u {vdd})
venr en_rel 0 pwl(0 0 0.1u 0 0.1001u 1)

* q quiet
rq vsup vq 5
ren_q en_drive en_q 1k
cen_q en_q 0 20f
xq vq vq en_q clk_q s1_q pg_q iin_q unit

* a every block rippled
ra vnoisy va 5
ren_a en_drive en_a 1k
cen_a en_a 0 20f
xa va va en_a clk_a s1_a pg_a iin_a unit

* b as a, with en following the rippled supply as it would from the logic
rb vnoisy vb 5
ben_b en_b_drive 0 v = v(vb) * v(en_rel)
ren_b en_b_drive en_b 1k
cen_b en_b 0 20f
xb vb vb en_b clk_b s1_b pg_b iin_b unit

* c ring and buffer rippled, cores quiet
rc vnoisy vc 5
rcq vsup vcq 5
ren_c en_drive en_c 1k
cen_c en_c 0 20f
xc vc vcq en_c clk_c s1_c pg_c iin_c unit

* d as a, pg held to vdd by 3.75 pf
rd vnoisy vd 5
ren_d en_drive en_d 1k
cen_d en_d 0 20f
xd vd vd en_d clk_d s1_d pg_d iin_d unit
xhold_d pg_d vd cap_cmim w=50e-6 l=50e-6

* e as a, ng held to vss by 3.75 pf
re vnoisy ve 5
ren_e en_drive en_e 1k
cen_e en_e 0 20f
xe ve ve en_e clk_e s1_e pg_e iin_e unit
xhold_e iin_e 0 cap_cmim w=50e-6 l=50e-6

.option method=gear reltol=1e-4
.control
set num_threads=1
save clk_q clk_a clk_b clk_c clk_d clk_e s1_q s1_a s1_b s1_c s1_d s1_e pg_q pg_a iin_q iin_a va vq

* the held nodes charge slowly, so the window of 1.2 us starts at 2 us
tran 100p 3.2u uic
write ripple_path.raw
.endc
.end
