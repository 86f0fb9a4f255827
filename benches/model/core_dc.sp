anotherm model, bias core output currents from -40 to 125 C, each into its ring input

.include header.spice
.include probed.spice
.include core_dc.spice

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

* meters: core output into its ring, pair diode branch, pair bulks
vout_ptat iptat_core iptat 0
vout_const iconst_core iconst 0
vbranch_ptat vdda ptat_pair1_source 0
vbulk1_ptat vdda ptat_pair1_bulk 0
vbulk2_ptat vdda ptat_pair2_bulk 0
vbranch_const vdda const_pair1_source 0
vbulk1_const vdda const_pair1_bulk 0
vbulk2_const vdda const_pair2_bulk 0

* the rings sit at their dc balance point, which loads the cores as a running ring does
.csparam walk_start = {walk_start}
.option rshunt=1e12
.control
set num_threads=1

* each point starts from the last; a fresh operating point fails at some cold points
dc temp $&walk_start -40 -1
wrdata core_dc.txt i(vout_ptat) i(vout_const)
write core_dc.raw all
wrdata pair_dc.txt i(vbranch_ptat) i(vbulk1_ptat) i(vbulk2_ptat) i(vbranch_const) i(vbulk1_const) i(vbulk2_const)
.endc
.end
