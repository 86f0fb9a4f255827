anotherm model agreement, whole analog circuit at one temperature

.include header.spice
.include netlist.spice
.include circuit.spice

* the circuit of benches/sweep.sp, on the cell that the model probes
vsup vsup 0 {vdd}
rsup vsup vdda 5
ven en_drive 0 pwl(0 0 0.1u 0 0.1001u {vdd})
ren en_drive en 1k
cen en 0 20f

xcore vdda 0 en ring_ptat ring_ref anotherm_core
xbuf_ptat vdda 0 ring_ptat clk_ptat level_buffer
xbuf_ref vdda 0 ring_ref clk_ref level_buffer
cclk_ptat clk_ptat 0 20f
cclk_ref clk_ref 0 20f

.csparam circuit_temp = {circuit_temp}
.option reltol=1e-4 rshunt=1e12
.control
set num_threads=1
option temp=$&circuit_temp
save clk_ptat clk_ref

* the PTAT core is within 1% by 1.3 us but still 0.3% low from 1.5 to 2 us (slow, 100 C),
* so the window of 1 us starts at 3 us
tran 100p 4u
write circuit.raw clk_ptat clk_ref
.endc
.end
