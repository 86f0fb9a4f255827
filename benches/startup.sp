anotherm start-up of both bias cores after enable

.include ../spice/anotherm_core.sp

* supply through its source impedance, en from a driver with a real edge
vsup vsup 0 {vdd}
rsup vsup vdda 5
ven en_drive 0 pwl(0 0 0.2u 0 0.2001u {vdd})
ren en_drive en 1k
cen en 0 20f

xcore vdda 0 en ring_ptat ring_ref anotherm_core
* each ring drives a level buffer input
xload_ptat vdda 0 ring_ptat buf_ptat level_buffer
xload_ref vdda 0 ring_ref buf_ref level_buffer
cbuf_ptat buf_ptat 0 20f
cbuf_ref buf_ref 0 20f

.option method=gear reltol=1e-3
.control
set num_threads=1
* a 2 ns step limit ends in 'timestep too small' once the rings run
tran 50p 3.2u
* the resistor voltage of each core is its branch current times a fixed R
let vr_ptat = v(vdda) - v(xcore.xptat.ns)
let vr_const = v(vdda) - v(xcore.xconst.ns)
let final_ptat = mean(vr_ptat[length(vr_ptat)-50,length(vr_ptat)-1])
let final_const = mean(vr_const[length(vr_const)-50,length(vr_const)-1])
* time of the last sample outside 1%, from the en edge; a core that never starts reads the whole run
let out_ptat = abs(vr_ptat / final_ptat - 1) gt 0.01
let out_const = abs(vr_const / final_const - 1) gt 0.01
let ptat_us = (vecmax(time * out_ptat) - 0.2u) * 1e6
let const_us = (vecmax(time * out_const) - 0.2u) * 1e6
if final_ptat lt 10m
  let ptat_us = 3
end
if final_const lt 10m
  let const_us = 3
end
print ptat_us const_us
.endc
.end
