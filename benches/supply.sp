anotherm ring ratio against supply at 27 C, trimmed at 0 and 100 C

.include ../spice/anotherm_analog.sp

vsup vsup 0 {vdd}
rsup vsup vdda 5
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

* trim points at the corner supply; the slope alone is taken from them
* a 200 ps step stops with 'timestep too small' at fast, 0 C
option temp=0
tran 100p 2.5u
write trim0.raw clk_ptat clk_ref
option temp=100
tran 100p 2.5u
write trim100.raw clk_ptat clk_ref

* supply ends at 27 C
option temp=27
alter vsup dc=1.08
tran 100p 2.5u
write supply_low.raw clk_ptat clk_ref
alter vsup dc=1.32
tran 100p 2.5u
write supply_high.raw clk_ptat clk_ref
.endc
.end
