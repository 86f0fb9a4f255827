anotherm ring frequencies of the whole analog core after enable

.include ../spice/anotherm_analog.sp

vsup vsup 0 {vdd}
rsup vsup vdda 5
ven en_drive 0 pwl(0 0 0.1u 0 0.1001u {vdd})
ren en_drive en 1k
cen en 0 20f

xanalog vdda 0 en clk_ptat clk_ref anotherm_analog
* logic clock pins and their wires
cclk_ptat clk_ptat 0 20f
cclk_ref clk_ref 0 20f

* nodes between off devices see only femtoamperes at -40 C with the cores off; 1e12 ohm
* to ground on every node (1.2 pA) lets the first operating point converge
.option method=gear reltol=1e-3 rshunt=1e12
.control
set num_threads=1
save clk_ptat clk_ref vsup
tran 100p 2.8u
let half = mean(v(vsup)) / 2

* whole periods from 1.5 us, once both cores have settled
let ptat_first = -1
let ptat_last = -1
let ref_first = -1
let ref_last = -1
meas tran ptat_first when v(clk_ptat)=$&half rise=1 td=1.5u
meas tran ptat_last when v(clk_ptat)=$&half rise=16 td=1.5u
meas tran ref_first when v(clk_ref)=$&half rise=1 td=1.5u
meas tran ref_last when v(clk_ref)=$&half rise=9 td=1.5u
if ptat_first < 0 or ptat_last <= ptat_first or ref_first < 0 or ref_last <= ref_first
  echo "error: ring edges not found after 1.5 us"
  quit 1
end
let f_ptat_mhz = 15 / (ptat_last - ptat_first) / 1e6
let f_ref_mhz = 8 / (ref_last - ref_first) / 1e6
print f_ptat_mhz f_ref_mhz
.endc
.end
