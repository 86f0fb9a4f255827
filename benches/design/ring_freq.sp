anotherm ring frequency against input current, each ring alone

.include ../../spice/anotherm_core.sp

* each ring on its own supply through 5 ohm, into its level buffer and the logic pin
vsup_ptat sup_ptat 0 {vdd}
rsup_ptat sup_ptat vdd_ptat 5
vsup_ref sup_ref 0 {vdd}
rsup_ref sup_ref vdd_ref 5
ven en_drive 0 pwl(0 0 10n 0 10.1n {vdd})
ren en_drive en 1k
cen en 0 20f

iptat vdd_ptat iin_ptat 2.6u
iref vdd_ref iin_ref 2.6u
xring_ptat vdd_ptat 0 en iin_ptat ring_ptat ring5
xbuf_ptat vdd_ptat 0 ring_ptat clk_ptat level_buffer
cclk_ptat clk_ptat 0 20f
xring_ref vdd_ref 0 en iin_ref ring_ref ring11
xbuf_ref vdd_ref 0 ring_ref clk_ref level_buffer
cclk_ref clk_ref 0 20f

.option method=gear reltol=1e-4
.control
set num_threads=1
save clk_ptat clk_ref

* the grid spans both core currents over temperature and corners
let runs = 0
foreach current 1.6u 2.6u 4.2u
  alter iptat dc=$current
  alter iref dc=$current
  tran 50p 0.5u
  write ring_{$current}.raw clk_ptat clk_ref
  let runs = runs + 1
end
print runs
.endc
.end
