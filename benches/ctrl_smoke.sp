anotherm_ctrl d_cosim smoke test, one N = 4 conversion

* run from the repository root, the vvp path is relative to it
.model ctrl_cosim_model d_cosim(simulation="ivlng" sim_args=["build/ctrl/anotherm_ctrl_n4.vvp"]
+ delay=10p)

.include ../spice/anotherm_ctrl_cosim.sp

.param vdd=1.2

vddd vddd 0 {vdd}
vss vss 0 0

* logic inputs
vclk clk 0 pulse(0 {vdd} 0 100p 100p 4.9n 10n)
vrst rst_n 0 pwl(0 0 50n 0 50.1n {vdd})
ven en 0 pwl(0 0 20n 0 20.1n {vdd})
vstart start 0 pwl(0 0 203n 0 203.1n {vdd} 213n {vdd} 213.1n 0)

* ring stand-ins, ptat edges cross the threshold at 3.15n + k * 22.2n
vptat clk_ptat 0 pulse(0 {vdd} 3.1n 100p 100p 11.0n 22.2n)
vref clk_ref 0 pulse(0 {vdd} 7.3n 100p 100p 24.3n 48.8n)

xctrl vddd vss clk rst_n en start clk_ptat clk_ref done window
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10 code11 code12 code13
+ anotherm_ctrl_cosim

.control
set num_threads=1
tran 100p 8u
meas tran t_open when v(window)=0.6 rise=1
meas tran t_close when v(window)=0.6 fall=1
meas tran t_done when v(done)=0.6 rise=1
let t_read = t_done + 100n
let code = 0
let weight = 1
foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13
  meas tran level find v(code$bit) at=$&t_read
  let code = code + weight * (level gt 0.6)
  let weight = 2 * weight
end
meas tran level find v(done) at=7.9u
let done_bit = level gt 0.6
let window_cycles = (t_close - t_open) / 48.8n
let first_edge = ceil((t_open - 3.15n) / 22.2n)
let last_edge = floor((t_close - 3.15n) / 22.2n)
let expected = last_edge - first_edge + 1
echo "window = $&window_cycles reference cycles"
echo "expected = $&expected"
echo "code = $&code"
echo "done = $&done_bit"
.endc

.end
