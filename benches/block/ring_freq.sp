ring frequency against bias current, typical 27 C 1.2 V
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.include ../../build/netlist/ring_stage.spice
.include ../../build/netlist/ring_bias.spice
.include ../../spice/ring5.sp
.include ../../spice/ring11.sp
.include ../../build/netlist/level_buffer.spice
.option method=gear reltol=1e-4
.temp 27

* supply through 5 ohm, an ammeter per cell
vsup sup 0 1.2
rsup sup vdd 5
vr5 vdd vr5 0
vb5 vdd vb5 0
vr11 vdd vr11 0
vb11 vdd vb11 0

* enable with a 100 ps edge
venr enr 0 pulse(0 1 10n 100p 100p 1 2)
ben en 0 v=v(sup)*v(enr)

* core currents into iin
i5 vdd iin5 2.7u
i11 vdd iin11 2.7u

xr5 vr5 0 en iin5 o5 ring5
xb5 vb5 0 o5 q5 level_buffer
cq5 q5 0 20f
xr11 vr11 0 en iin11 o11 ring11
xb11 vb11 0 o11 q11 level_buffer
cq11 q11 0 20f

.control
set num_threads=1
foreach bias 2.0u 2.7u 4.0u
  alter i5 dc=$bias
  alter i11 dc=$bias
  tran 20p 1.1u
  let a5 = -1
  let z5 = -1
  let a11 = -1
  let z11 = -1
  let ir5 = -1
  let ib5 = -1
  let ir11 = -1
  let ib11 = -1
  let vd5 = -1
  meas tran a5 when v(q5)=0.6 rise=1 td=300n
  meas tran z5 when v(q5)=0.6 rise=21 td=300n
  meas tran a11 when v(q11)=0.6 rise=1 td=300n
  meas tran z11 when v(q11)=0.6 rise=11 td=300n
  meas tran ir5 avg i(vr5) from=$&a5 to=$&z5
  meas tran ib5 avg i(vb5) from=$&a5 to=$&z5
  meas tran ir11 avg i(vr11) from=$&a11 to=$&z11
  meas tran ib11 avg i(vb11) from=$&a11 to=$&z11
  meas tran vd5 avg v(iin5) from=$&a5 to=$&z5
  if a5 < 0 or z5 < 0 or a11 < 0 or z11 < 0
    echo "error: ring edges not found at $bias"
    quit 1
  end
  if ir5 <= 0 or ib5 <= 0 or ir11 <= 0 or ib11 <= 0 or vd5 <= 0
    echo "error: supply or bias measurement failed at $bias"
    quit 1
  end
  let f5 = 20/(z5-a5)/1e6
  let f11 = 10/(z11-a11)/1e6
  let ratio = f5/f11
  echo "result iin $bias ring5_mhz $&f5 ring11_mhz $&f11 ratio $&ratio"
  echo "result iin $bias ring5_ua $&ir5 buffer5_ua $&ib5 ring11_ua $&ir11 buffer11_ua $&ib11 iin_v $&vd5"
end
quit 0
.endc
.end
