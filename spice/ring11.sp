* ring11: eleven identical starved stages, the reference ring

.subckt ring11 vdd vss en iin out
* supply filter, as in ring5
xfilter_r vdd vr vss rppd w=1u l=11.4u b=0
xfilter_c vr vss cap_cmim w=45e-6 l=45e-6

xbias vr vss iin pg ring_bias

* stage 1 carries the enable; the others hold theirs on vr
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
