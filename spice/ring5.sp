* ring5: five identical starved stages, the ptat ring

.subckt ring5 vdd vss en iin out
* supply filter. Every stage switches on its own supply, so a ripple on vdd pulls the ring
* toward it wherever a ring harmonic meets the ripple; 3 kohm and 3 pf put the pole near 18 MHz
xfilter_r vdd vr vss rppd w=1u l=11.4u b=0
xfilter_c vr vss cap_cmim w=45e-6 l=45e-6

xbias vr vss iin pg ring_bias

* stage 1 carries the enable; the others hold theirs on vr
xs1 vr vss en s5 s1 t1  pg iin ring_stage
xs2 vr vss vr s1 s2 t2  pg iin ring_stage
xs3 vr vss vr s2 s3 t3  pg iin ring_stage
xs4 vr vss vr s3 s4 t4  pg iin ring_stage
xs5 vr vss vr s4 s5 out pg iin ring_stage
.ends
