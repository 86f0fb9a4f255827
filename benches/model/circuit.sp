anotherm model agreement, whole analog circuit at one temperature

.include header.spice
.include netlist.spice
.include circuit.spice
.include circuit_ic.spice

* the circuit of benches/sweep.sp, on the cell that the model probes
vsup vsup 0 {vdd}
rsup vsup vdda 5
ven en 0 {vdd}

xcore vdda 0 en ring_ptat ring_ref anotherm_core
xbuf_ptat vdda 0 ring_ptat clk_ptat level_buffer
xbuf_ref vdda 0 ring_ref clk_ref level_buffer
cclk_ptat clk_ptat 0 20f
cclk_ref clk_ref 0 20f

* the rings start from their dc balance point on a 2 ns pulse, as in ring_point.sp
ikick_ptat 0 ring_ptat pulse(0 100u 1n 100p 100p 2n 1)
ikick_ref 0 ring_ref pulse(0 100u 1n 100p 100p 2n 1)

.csparam circuit_temp = {circuit_temp}
.csparam circuit_pass = {circuit_pass}
.csparam walk_start = {walk_start}
.option reltol=1e-4 rshunt=1e12
.control
set num_threads=1

* pass 0: a dc sweep walks down from past the hot end and writes every node. A start by the enable
* leaves the PTAT core 0.3% low from 1.5 to 2 us (slow, 100 C), so pass 1 starts from
* these nodes (.ic) with the cores at their dc current and the rings to be kicked.
if circuit_pass = 0
  let step = (circuit_temp - walk_start) / 10
  dc temp $&walk_start $&circuit_temp $&step
  write circuit_dc.raw all
  quit
end

option temp=$&circuit_temp
save clk_ptat clk_ref
tran 100p 1.35u
write circuit.raw clk_ptat clk_ref
.endc
.end
