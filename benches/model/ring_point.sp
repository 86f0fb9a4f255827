anotherm model, ring frequencies at set input currents and one temperature

.include header.spice
.include rings.spice
.include ring_point.spice
.include ring_ic.spice

vsup vsup 0 {vdd}
rsup vsup vdda 5
ven en 0 {vdd}

xcore vdda 0 en ring_ptat ring_ref
+ iptat_core iptat ptat_pair1_source ptat_pair1_bulk ptat_pair2_bulk
+ iconst_core iconst const_pair1_source const_pair1_bulk const_pair2_bulk anotherm_core
xbuf_ptat vdda 0 ring_ptat clk_ptat level_buffer
xbuf_ref vdda 0 ring_ref clk_ref level_buffer
cclk_ptat clk_ptat 0 20f
cclk_ref clk_ref 0 20f

* a block run of the rings: each input takes a set current; the cores are left out of
* rings.spice and their ports are held by the meters below
iring_ptat vdda iptat {ring_ptat_current}
iring_ref vdda iconst {ring_ref_current}
vout_ptat iptat_core 0 0
vout_const iconst_core 0 0
vbranch_ptat vdda ptat_pair1_source 0
vbulk1_ptat vdda ptat_pair1_bulk 0
vbulk2_ptat vdda ptat_pair2_bulk 0
vbranch_const vdda const_pair1_source 0
vbulk1_const vdda const_pair1_bulk 0
vbulk2_const vdda const_pair2_bulk 0

* the operating point leaves each ring at its balance point, so a 2 ns pulse starts it.
* A start from en low instead leaves the ring bias nodes settling for some 400 ns.
ikick_ptat 0 ring_ptat pulse(0 100u 1n 100p 100p 2n 1)
ikick_ref 0 ring_ref pulse(0 100u 1n 100p 100p 2n 1)

.csparam ring_temp = {ring_temp}
.csparam ring_pass = {ring_pass}
.csparam walk_start = {walk_start}
.option reltol=1e-4 rshunt=1e12
.control
set num_threads=1

* pass 0: a fresh operating point fails at cold points, so a dc sweep walks down from past the hot end
* and writes every node; pass 1 holds the nodes there through its operating point (.ic)
if ring_pass = 0
  let step = (ring_temp - walk_start) / 10
  dc temp $&walk_start $&ring_temp $&step
  write ring_dc.raw all
  quit
end

option temp=$&ring_temp
save clk_ptat clk_ref
tran 100p 0.35u
write ring.raw clk_ptat clk_ref
.endc
.end
