* ring11: eleven identical starved stages, the reference ring

.subckt ring11 vdd vss en iin out
xbias vdd vss iin pg ring_bias

* stage 1 carries the enable; the others hold theirs on vdd
xs1  vdd vss en  s11 s1  t1  pg iin ring_stage
xs2  vdd vss vdd s1  s2  t2  pg iin ring_stage
xs3  vdd vss vdd s2  s3  t3  pg iin ring_stage
xs4  vdd vss vdd s3  s4  t4  pg iin ring_stage
xs5  vdd vss vdd s4  s5  t5  pg iin ring_stage
xs6  vdd vss vdd s5  s6  t6  pg iin ring_stage
xs7  vdd vss vdd s6  s7  t7  pg iin ring_stage
xs8  vdd vss vdd s7  s8  t8  pg iin ring_stage
xs9  vdd vss vdd s8  s9  t9  pg iin ring_stage
xs10 vdd vss vdd s9  s10 t10 pg iin ring_stage
xs11 vdd vss vdd s10 s11 out pg iin ring_stage
.ends
