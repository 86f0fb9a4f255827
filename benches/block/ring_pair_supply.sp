both rings alone against supply at unequal and equal currents, fast 27 C
.lib cornerMOSlv.lib mos_ff
.lib cornerCAP.lib cap_bcs
.include ../../build/netlist/ring_stage.spice
.include ../../build/netlist/ring_bias.spice
.include ../../spice/ring5.sp
.include ../../spice/ring11.sp
.include ../../build/netlist/level_buffer.spice
.option method=gear reltol=1e-4
.temp 27

vsup sup 0 1.08
rsup sup vdd 5
ven en_drive 0 pwl(0 0 10n 0 10.1n 1.08)
ren en_drive en 1k
cen en 0 20f

* core output currents of the first circuit at fast, 27 C, held fixed here
i5 vdd iin5 3.037u
i11 vdd iin11 3.362u

xr5 vdd 0 en iin5 o5 ring5
xb5 vdd 0 o5 q5 level_buffer
cq5 q5 0 20f
xr11 vdd 0 en iin11 o11 ring11
xb11 vdd 0 o11 q11 level_buffer
cq11 q11 0 20f

.control
set num_threads=1
set currents5 = ( 3.037u 3.2u )
set currents11 = ( 3.362u 3.2u )
set supplies = ( 1.08 1.32 )
foreach k 1 2
  alter i5 dc=$currents5[$k]
  alter i11 dc=$currents11[$k]
  foreach j 1 2
    alter vsup dc=$supplies[$j]
    alter @ven[pwl] = [ 0 0 10n 0 10.1n $supplies[$j] ]
    let half = $supplies[$j]/2
    tran 0.1n 0.8u
    let a5 = -1
    let z5 = -1
    let a11 = -1
    let z11 = -1
    meas tran a5 when v(q5)=$&half rise=1 td=250n
    meas tran z5 when v(q5)=$&half rise=11 td=250n
    meas tran a11 when v(q11)=$&half rise=1 td=250n
    meas tran z11 when v(q11)=$&half rise=6 td=250n
    if a5 < 0 or z5 <= a5 or a11 < 0 or z11 <= a11
      echo "error: ring edges not found at $currents5[$k] and $currents11[$k], $supplies[$j] V"
      quit 1
    end
    let f5 = 10/(z5-a5)/1e6
    let f11 = 5/(z11-a11)/1e6
    let ratio = f5/f11
    echo "result iin $currents5[$k] $currents11[$k] vdd $supplies[$j] ring5_mhz $&f5 ring11_mhz $&f11 ratio $&ratio"
    set run$j = "$curplot"
  end
  let change = ({$run2}.ratio/{$run1}.ratio-1)*100
  echo "result iin $currents5[$k] $currents11[$k] ratio_change_1.08_to_1.32_percent $&change"
end
quit 0
.endc
.end
