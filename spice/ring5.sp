* ring5: five identical starved stages, the ptat ring

.subckt ring5 vdd vss en iin out
xbias vdd vss iin pg ring_bias

* stage 1 carries the enable; the others hold theirs on vdd
xs1 vdd vss en  s5 s1 t1  pg iin ring_stage
xs2 vdd vss vdd s1 s2 t2  pg iin ring_stage
xs3 vdd vss vdd s2 s3 t3  pg iin ring_stage
xs4 vdd vss vdd s3 s4 t4  pg iin ring_stage
xs5 vdd vss vdd s4 s5 out pg iin ring_stage
.ends
