anotherm ring ratio under supply ripple, a rippled and a quiet copy in one run at a step limit of its own

.include ../spice/anotherm_analog.sp

* a rippled and a quiet copy in one run on a shared time grid, so its error cancels in the shift
* no operating point: the supply ramps up from zero before enable, because the operating point
* of both copies fails at typical, -40 C (gmin and source stepping)
vsup vsup 0 pwl(0 0 20n {vdd})
* ripple adds in series with the supply; 6.4 ns period, 100 ps edges
vripple vsup vnoisy pulse(-15m 15m 0 100p 100p 3.1n 6.4n)
rsup_on vnoisy vdda_on 5
rsup_off vsup vdda_off 5
ven en_drive 0 pwl(0 0 0.1u 0 0.1001u {vdd})
ren_on en_drive en_on 1k
cen_on en_on 0 20f
ren_off en_drive en_off 1k
cen_off en_off 0 20f

xon vdda_on 0 en_on clk_ptat_on clk_ref_on anotherm_analog
cclk_ptat_on clk_ptat_on 0 20f
cclk_ref_on clk_ref_on 0 20f
xoff vdda_off 0 en_off clk_ptat_off clk_ref_off anotherm_analog
cclk_ptat_off clk_ptat_off 0 20f
cclk_ref_off clk_ref_off 0 20f

* step limit of the rippled run; trims = 0 leaves the trim runs out
.param ripple_step = 100p trims = 1
.csparam ripple_step = {ripple_step}
.csparam trims = {trims}

.option method=gear reltol=1e-4
.control
set num_threads=1
save clk_ptat_on clk_ref_on clk_ptat_off clk_ref_off

* the row temperature first: 1.5 us to settle, then the 2 us window
tran $&ripple_step 3.5u uic
let clk_ptat = clk_ptat_on
let clk_ref = clk_ref_on
write ripple_on.raw clk_ptat clk_ref
let clk_ptat = clk_ptat_off
let clk_ref = clk_ref_off
write ripple_off.raw clk_ptat clk_ref

* trim points, quiet supply; the slope alone is taken from them
if trims > 0
alter vripple pulse = [ 0 0 0 100p 100p 3.1n 6.4n ]
option temp=0
tran 200p 2.5u uic
let clk_ptat = clk_ptat_off
let clk_ref = clk_ref_off
write trim0.raw clk_ptat clk_ref
option temp=100
tran 200p 2.5u uic
let clk_ptat = clk_ptat_off
let clk_ref = clk_ref_off
write trim100.raw clk_ptat clk_ref
end
.endc
.end
