five-stage ring at the slow corner, -40 C 1.08 V, 1.8 uA
.lib cornerMOSlv.lib mos_ss
.lib cornerCAP.lib cap_wcs
.include ../../build/netlist/ring_stage.spice
.include ../../build/netlist/ring_bias.spice
.include ../../spice/ring5.sp
.include ../../build/netlist/level_buffer.spice
.option method=gear reltol=1e-4
.temp -40

vsup sup 0 1.08
rsup sup vdd 5
vr5 vdd vr5 0
vb5 vdd vb5 0

venr enr 0 pulse(0 1 10n 100p 100p 1 2)
ben en 0 v=v(sup)*v(enr)

i5 vdd iin5 1.8u

xr5 vr5 0 en iin5 o5 ring5
xb5 vb5 0 o5 q5 level_buffer
cq5 q5 0 20f

.control
set num_threads=1
tran 20p 1.3u
let half = 1.08/2
let low = 1.08*0.1
let high = 1.08*0.9
let a5 = -1
let z5 = -1
let ir5 = -1
let ib5 = -1
let vd5 = -1
let r0 = -1
let r1 = -1
let f0 = -1
let f1 = -1
meas tran a5 when v(q5)=$&half rise=1 td=300n
meas tran z5 when v(q5)=$&half rise=21 td=300n
meas tran ir5 avg i(vr5) from=$&a5 to=$&z5
meas tran ib5 avg i(vb5) from=$&a5 to=$&z5
meas tran vd5 avg v(iin5) from=$&a5 to=$&z5
meas tran r0 when v(q5)=$&low rise=1 td=$&a5
meas tran r1 when v(q5)=$&high rise=1 td=$&r0
meas tran f0 when v(q5)=$&high fall=1 td=$&a5
meas tran f1 when v(q5)=$&low fall=1 td=$&f0
if a5 < 0 or z5 < 0 or ir5 <= 0 or ib5 <= 0 or vd5 <= 0 or r0 < 0 or r1 < 0 or f0 < 0 or f1 < 0
  echo "error: a measurement failed"
  quit 1
end
let f5 = 20/(z5-a5)/1e6
let rise = (r1-r0)*1e12
let fall = (f1-f0)*1e12
echo "result slow ring5_mhz $&f5 ring5_ua $&ir5 buffer_ua $&ib5 iin_v $&vd5"
echo "result slow buffer_rise_ps $&rise buffer_fall_ps $&fall"
if f5 > 100
  echo "error: ring5 above 100 MHz"
  quit 1
end
quit 0
.endc
.end
