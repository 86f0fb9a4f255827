ring frequency under supply ripple, typical 27 C 1.2 V
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.include ../../build/netlist/ring_stage.spice
.include ../../build/netlist/ring_bias.spice
.include ../../spice/ring5.sp
.include ../../spice/ring11.sp
.include ../../build/netlist/level_buffer.spice
.option method=gear reltol=1e-4
.temp 27

* 30 mV peak to peak square ripple at 156.25 MHz with 100 ps edges, through 5 ohm
vsup sup 0 pulse(1.2 1.2 0 100p 100p 3.1n 6.4n)
rsup sup vdd 5

venr enr 0 pulse(0 1 10n 100p 100p 1 2)
ben en 0 v=1.2*v(enr)

i5 vdd iin5 2.7u
i11 vdd iin11 2.7u

xr5 vdd 0 en iin5 o5 ring5
xb5 vdd 0 o5 q5 level_buffer
cq5 q5 0 20f
xr11 vdd 0 en iin11 o11 ring11
xb11 vdd 0 o11 q11 level_buffer
cq11 q11 0 20f

.control
set num_threads=1
foreach swing 0 1
  if $swing = 0
    alter @vsup[pulse] = [ 1.2 1.2 0 100p 100p 3.1n 6.4n ]
  else
    alter @vsup[pulse] = [ 1.185 1.215 0 100p 100p 3.1n 6.4n ]
  end
  tran 20p 2.4u
  let a5 = -1
  let z5 = -1
  let a11 = -1
  let z11 = -1
  meas tran a5 when v(q5)=0.6 rise=1 td=300n
  meas tran z5 when v(q5)=0.6 rise=91 td=300n
  meas tran a11 when v(q11)=0.6 rise=1 td=300n
  meas tran z11 when v(q11)=0.6 rise=41 td=300n
  if a5 < 0 or z5 < 0 or a11 < 0 or z11 < 0
    echo "error: ring edges not found"
    quit 1
  end
  let f5 = 90/(z5-a5)/1e6
  let f11 = 40/(z11-a11)/1e6
  let ratio = f5/f11
  echo "result ripple $swing ring5_mhz $&f5 ring11_mhz $&f11 ratio $&ratio"
  set run$swing = "$curplot"
end
let shift5 = ({$run1}.f5/{$run0}.f5-1)*1e6
let shift11 = ({$run1}.f11/{$run0}.f11-1)*1e6
let shift = ({$run1}.ratio/{$run0}.ratio-1)*1e6
echo "result ripple_shift_ppm ring5 $&shift5 ring11 $&shift11 ratio $&shift"
quit 0
.endc
.end
