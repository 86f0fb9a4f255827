ring frequency against supply at fixed bias current, typical 27 C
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

venr enr 0 pulse(0 1 10n 100p 100p 1 2)
ben en 0 v=v(sup)*v(enr)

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
set supplies = ( 1.08 1.2 1.32 )
foreach k 1 2 3
  alter vsup dc=$supplies[$k]
  let half = $supplies[$k]/2
  tran 20p 1.1u
  let a5 = -1
  let z5 = -1
  let a11 = -1
  let z11 = -1
  meas tran a5 when v(q5)=$&half rise=1 td=300n
  meas tran z5 when v(q5)=$&half rise=21 td=300n
  meas tran a11 when v(q11)=$&half rise=1 td=300n
  meas tran z11 when v(q11)=$&half rise=11 td=300n
  if a5 < 0 or z5 < 0 or a11 < 0 or z11 < 0
    echo "error: ring edges not found at $supplies[$k] V"
    quit 1
  end
  let f5 = 20/(z5-a5)/1e6
  let f11 = 10/(z11-a11)/1e6
  let ratio = f5/f11
  echo "result vdd $supplies[$k] ring5_mhz $&f5 ring11_mhz $&f11 ratio $&ratio"
  set run$k = "$curplot"
end
let change5 = ({$run3}.f5/{$run1}.f5-1)*100
let change11 = ({$run3}.f11/{$run1}.f11-1)*100
let change = ({$run3}.ratio/{$run1}.ratio-1)*100
echo "result change_1.08_to_1.32_percent ring5 $&change5 ring11 $&change11 ratio $&change"
quit 0
.endc
.end
