anotherm analog supply power with both rings running

.include ../spice/anotherm_analog.sp

vsup vsup 0 {vdd}
rsup vsup vdda 5
ven en_drive 0 pwl(0 0 0.1u 0 0.1001u {vdd})
ren en_drive en 1k
cen en 0 20f

xanalog vdda 0 en clk_ptat clk_ref anotherm_analog
* logic clock inputs and their wires
cclk_ptat clk_ptat 0 20f
cclk_ref clk_ref 0 20f

.option method=gear reltol=1e-3
.control
set num_threads=1
tran 50p 4u
* average over whole reference-ring periods after start-up
let supply_w = -v(vsup) * i(vsup)
meas tran analog_w avg supply_w from=2.5u to=4u
let analog_uw = analog_w * 1e6
print analog_uw
.endc
.end
