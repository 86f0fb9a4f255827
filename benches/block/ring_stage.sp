stage delays of both rings, typical 1.2 V 2.7 uA
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.include ../../build/netlist/ring_stage.spice
.include ../../build/netlist/ring_bias.spice
.include ../../spice/ring5.sp
.include ../../spice/ring11.sp
.include ../../build/netlist/level_buffer.spice
.option method=gear reltol=1e-4

vsup sup 0 1.2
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

* every node must sit at a rail while en is low
op
let low = 1.2*0.02
let high = 1.2*0.98
let idle = 0
foreach node xr5.s1 xr5.s2 xr5.s3 xr5.s4 xr5.s5 o5 xr11.s1 xr11.s2 xr11.s3 xr11.s4 xr11.s5 xr11.s6 xr11.s7 xr11.s8 xr11.s9 xr11.s10 xr11.s11 o11
  if v($node) > low and v($node) < high
    let idle = idle + 1
    echo "error: $node at mid rail while disabled"
  end
end
if idle > 0
  quit 1
end
echo "result disabled nodes at rails"

set in5 = ( xr5.s5 xr5.s1 xr5.s2 xr5.s3 xr5.s4 )
set out5 = ( xr5.s1 xr5.s2 xr5.s3 xr5.s4 xr5.s5 )
set in11 = ( xr11.s11 xr11.s1 xr11.s2 xr11.s3 xr11.s4 xr11.s5 xr11.s6 xr11.s7 xr11.s8 xr11.s9 xr11.s10 )
set out11 = ( xr11.s1 xr11.s2 xr11.s3 xr11.s4 xr11.s5 xr11.s6 xr11.s7 xr11.s8 xr11.s9 xr11.s10 xr11.s11 )
foreach temp -40 27 125
  option temp=$temp
  tran 20p 700n
  let failed = 0
  let sum5 = 0
  let sum11 = 0
  foreach k 1 2 3 4 5
    let t0 = -1
    let t1 = -1
    let t2 = -1
    let t3 = -1
    meas tran t0 when v($in5[$k])=0.6 rise=1 td=400n
    meas tran t1 when v($out5[$k])=0.6 fall=1 td=$&t0
    meas tran t2 when v($in5[$k])=0.6 fall=1 td=$&t0
    meas tran t3 when v($out5[$k])=0.6 rise=1 td=$&t2
    if t0 < 0 or t1 < 0 or t2 < 0 or t3 < 0
      let failed = failed + 1
    end
    let delay = (t1-t0+t3-t2)/2*1e12
    let sum5 = sum5 + delay
    echo "result temp $temp ring5 stage $k delay_ps $&delay"
    if $k = 1
      let first5 = delay
    end
    if $k = 4
      let before5 = delay
    end
    if $k = 5
      let last5 = delay
    end
  end
  foreach k 1 2 3 4 5 6 7 8 9 10 11
    let t0 = -1
    let t1 = -1
    let t2 = -1
    let t3 = -1
    meas tran t0 when v($in11[$k])=0.6 rise=1 td=400n
    meas tran t1 when v($out11[$k])=0.6 fall=1 td=$&t0
    meas tran t2 when v($in11[$k])=0.6 fall=1 td=$&t0
    meas tran t3 when v($out11[$k])=0.6 rise=1 td=$&t2
    if t0 < 0 or t1 < 0 or t2 < 0 or t3 < 0
      let failed = failed + 1
    end
    let delay = (t1-t0+t3-t2)/2*1e12
    let sum11 = sum11 + delay
    echo "result temp $temp ring11 stage $k delay_ps $&delay"
    if $k = 1
      let first11 = delay
    end
    if $k = 10
      let before11 = delay
    end
    if $k = 11
      let last11 = delay
    end
  end
  if failed > 0
    echo "error: stage edges not found at $temp C"
    quit 1
  end
  let inner5 = (sum5-first5-last5)/3
  let inner11 = (sum11-first11-last11)/9
  let first5 = (first5/inner5-1)*100
  let last5 = (last5/before5-1)*100
  let first11 = (first11/inner11-1)*100
  let last11 = (last11/before11-1)*100
  let cross = (inner11/inner5-1)*100
  echo "result temp $temp first_vs_inner_percent ring5 $&first5 ring11 $&first11"
  echo "result temp $temp tapped_vs_previous_percent ring5 $&last5 ring11 $&last11"
  echo "result temp $temp ring11_vs_ring5_inverter_percent $&cross"
end
quit 0
.endc
.end
