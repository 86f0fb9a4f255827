anotherm ring ratio under supply ripple, 30 mV square at 156.25 MHz through 5 ohm

.include ../spice/anotherm_analog.sp

* ripple adds in series with the supply; 6.4 ns period, 100 ps edges
vsup vsup 0 {vdd}
vripple vsup vnoisy pulse(-15m 15m 0 100p 100p 3.1n 6.4n)
rsup vnoisy vdda 5
ven en_drive 0 pwl(0 0 0.1u 0 0.1001u {vdd})
ren en_drive en 1k
cen en 0 20f

xanalog vdda 0 en clk_ptat clk_ref anotherm_analog
cclk_ptat clk_ptat 0 20f
cclk_ref clk_ref 0 20f

.option method=gear reltol=1e-4
.control
set num_threads=1
save clk_ptat clk_ref

* the row temperature first, with and without ripple
tran 20p 3.5u
write ripple_on.raw clk_ptat clk_ref
alter vripple pulse = [ 0 0 0 100p 100p 3.1n 6.4n ]
tran 20p 3.5u
write ripple_off.raw clk_ptat clk_ref

* trim points, quiet supply
option temp=0
tran 50p 3.5u
write trim0.raw clk_ptat clk_ref
option temp=100
tran 50p 3.5u
write trim100.raw clk_ptat clk_ref
.endc
.end
