level buffer driven by its ring, typical 27 C 1.2 V 2.7 uA
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.include ../../build/netlist/ring_stage.spice
.include ../../build/netlist/ring_bias.spice
.include ../../spice/ring5.sp
.include ../../spice/ring11.sp
.include ../../build/netlist/level_buffer.spice
.option method=gear reltol=1e-4
.temp 27

vsup sup 0 1.2
rsup sup vdd 5
vb5 vdd vb5 0
vb11 vdd vb11 0

venr enr 0 pulse(0 1 10n 100p 100p 1 2)
ben en 0 v=1.2*v(enr)

i5 vdd iin5 2.7u
i11 vdd iin11 2.7u

xr5 vdd 0 en iin5 o5 ring5
xb5 vb5 0 o5 q5 level_buffer
cq5 q5 0 20f
xr11 vdd 0 en iin11 o11 ring11
xb11 vb11 0 o11 q11 level_buffer
cq11 q11 0 20f

* slow triangle for the input thresholds, on its own supply
vslow vs 0 1.2
vramp ramp 0 pwl(0 0 400n 1.2 800n 0)
xbs vs 0 ramp qs level_buffer
cqs qs 0 20f

.control
set num_threads=1
tran 20p 1.0u
let a5 = -1
let z5 = -1
let a11 = -1
let z11 = -1
let ib5 = -1
let ib11 = -1
let top = -1
let bottom = -10
let r0 = -1
let r1 = -1
let f0 = -1
let f1 = -1
let up = -1
let down = -1
meas tran a5 when v(q5)=0.6 rise=1 td=300n
meas tran z5 when v(q5)=0.6 rise=21 td=300n
meas tran a11 when v(q11)=0.6 rise=1 td=300n
meas tran z11 when v(q11)=0.6 rise=11 td=300n
meas tran ib5 avg i(vb5) from=$&a5 to=$&z5
meas tran ib11 avg i(vb11) from=$&a11 to=$&z11
meas tran top max v(q5) from=$&a5 to=$&z5
meas tran bottom min v(q5) from=$&a5 to=$&z5
meas tran r0 when v(q5)=0.12 rise=1 td=$&a5
meas tran r1 when v(q5)=1.08 rise=1 td=$&r0
meas tran f0 when v(q5)=1.08 fall=1 td=$&a5
meas tran f1 when v(q5)=0.12 fall=1 td=$&f0
meas tran up find v(ramp) when v(qs)=0.6 fall=1
meas tran down find v(ramp) when v(qs)=0.6 rise=1
if a5 < 0 or z5 < 0 or a11 < 0 or z11 < 0 or ib5 <= 0 or ib11 <= 0
  echo "error: ring or supply measurement failed"
  quit 1
end
if top < 0 or bottom < -5 or r0 < 0 or r1 < 0 or f0 < 0 or f1 < 0 or up < 0 or down < 0
  echo "error: buffer edge or threshold measurement failed"
  quit 1
end
let f5 = 20/(z5-a5)/1e6
let f11 = 10/(z11-a11)/1e6
let rise = (r1-r0)*1e12
let fall = (f1-f0)*1e12
let ib5 = ib5*1e6
let ib11 = ib11*1e6
echo "result ring5_mhz $&f5 buffer_ua $&ib5 rise_ps $&rise fall_ps $&fall high_v $&top low_v $&bottom"
echo "result ring11_mhz $&f11 buffer_ua $&ib11"
echo "result threshold_rising_v $&up threshold_falling_v $&down"
quit 0
.endc
.end
