anotherm whole analog circuit, ring ratio at one temperature

.include ../../spice/anotherm_analog.sp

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
tran 100p 2.4u
write circuit.raw clk_ptat clk_ref
.endc
.end
