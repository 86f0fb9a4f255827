anotherm whole analog circuit at one temperature and supply, from its dc operating point

.include header.spice
.include netlist.spice
.include circuit.spice
.include circuit_ic.spice

* the circuit of benches/sweep.sp, on the cell that the model probes
vsup vsup 0 {circuit_vdd}
.if (ripple_edges == 1)
* ripple adds in series with the supply; 6.4 ns period, 100 ps edges. dc 0: the walk settles at the
* mean supply, since a start at the pulse's first level (15 mV off) read 0.09 C low after 0.35 us
vripple vsup vnoisy dc 0 pulse({-ripple_v / 2} {ripple_v / 2} 0 100p 100p 3.1n 6.4n)
rsup vnoisy vdda 5
.else
rsup vsup vdda 5
.endif
ven en 0 {circuit_vdd}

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
.csparam circuit_stop = {circuit_stop}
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
tran 100p $&circuit_stop
write circuit.raw clk_ptat clk_ref
.endc
.end
