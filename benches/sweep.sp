anotherm whole analog circuit, ring ratio at one temperature and supply

.include ../spice/anotherm_analog.sp

vsup vsup 0 {vdd}
rsup vsup vdda 5
ven en_drive 0 pwl(0 0 0.1u 0 0.1001u {vdd})
ren en_drive en 1k
cen en 0 20f

xanalog vdda 0 en clk_ptat clk_ref anotherm_analog
cclk_ptat clk_ptat 0 20f
cclk_ref clk_ref 0 20f

* nodes between off devices see only femtoamperes at -40 C with the cores off; 1e12 ohm
* to ground on every node (1.2 pA) lets the first operating point converge
.option method=gear reltol=1e-4 rshunt=1e12
.control
set num_threads=1
save clk_ptat clk_ref

* start-up ends before 1.5 us at every corner, then a window of 1 us
tran 100p 2.5u
write sweep.raw clk_ptat clk_ref
.endc
.end
