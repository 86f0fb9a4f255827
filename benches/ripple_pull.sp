anotherm ring pull by supply ripple near a crossing, quiet copy and a copy under detuned ripple

.include ../spice/anotherm_analog.sp

* the ripple bench's ripple (30 mV square, 100 ps edges, 5 ohm) with its period 2% short, so
* that the phase of each ring against the ripple turns a few times in the window
.param ripple_period = {6.4n / 1.02}

* no operating point: the supply ramps up from zero before enable, because an operating point of
* both copies fails at typical, -35 C, with or without the ramp (gmin and source stepping)
vsup vsup 0 pwl(0 0 20n {vdd})
vripple vsup vnoisy pulse(-15m 15m 0 100p 100p {ripple_period / 2 - 100p} {ripple_period})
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

.option method=gear reltol=1e-4
.control
set num_threads=1
save clk_ptat_on clk_ref_on clk_ptat_off clk_ref_off

* start-up ends before 1.5 us, then a window of 1.2 us
tran 100p 2.7u uic
write pull.raw clk_ptat_on clk_ref_on clk_ptat_off clk_ref_off
.endc
.end
