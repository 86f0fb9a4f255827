anotherm whole circuit, one conversion with N = 4 at clk 100 MHz

.include ../spice/anotherm_analog.sp
.include ../spice/anotherm_ctrl_cosim.sp
.model ctrl_cosim_model d_cosim(simulation="ivlng" sim_args=["$ROOT/build/ctrl/anotherm_ctrl_n4.vvp"] delay=10p)

* one supply net, the analog and logic pins separate so analog power can be read
* the supply ramps up before enable, so the run starts from zero without an operating point
vsup vsup 0 pwl(0 0 20n {vdd})
rsup vsup vtop 5
rvdda vtop vdda 0.5
rvddd vtop vddd 0.5

* host drivers, 100 ps edges behind 1 kohm
ven en_drive 0 pwl(0 0 0.1u 0 0.1001u {vdd})
ren en_drive en 1k
cen en 0 20f
vrst rst_drive 0 pwl(0 0 0.2u 0 0.2001u {vdd})
rrst rst_drive rst_n 1k
crst rst_n 0 20f
vclk clk_drive 0 pulse(0 {vdd} 0 100p 100p 4.9n 10n)
rclk clk_drive clk 50
cclk clk 0 20f
vstart start_drive 0 pwl(0 0 1.5u 0 1.5001u {vdd} 1.5101u {vdd} 1.5102u 0)
rstart start_drive start 1k
cstart start 0 20f

xanalog vdda 0 en clk_ptat clk_ref anotherm_analog
* logic clock pins and their wires
cclk_ptat clk_ptat 0 20f
cclk_ref clk_ref 0 20f

xctrl vddd 0 clk rst_n en start clk_ptat clk_ref done window
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10 code11 code12 code13
+ anotherm_ctrl_cosim

* the code is checked against the same edges the logic saw, so reltol 1e-3 serves
.option method=gear reltol=1e-3
.control
set num_threads=1
save clk_ptat clk_ref window done code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10 code11 code12 code13
* stop 50 ns after done rises; a conversion with no done runs the whole 12 us
stop when time > 1.6u when v(done) > 0.9
tran 0.1n 12u uic
let tlast = time[length(time)-1]
if tlast < 11.9u
  let tend = tlast + 50n
  delete all
  stop when time > $&tend
  resume
end
write conversion.raw clk_ptat clk_ref window done code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10 code11 code12 code13
.endc
.end
