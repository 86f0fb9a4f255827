anotherm model, noise of each bias core's output current into its ring input

.include header.spice
.include probed.spice
.include noise_ic.spice

vsup vsup 0 dc {vdd} ac 1
rsup vsup vdda 5
ven en 0 {vdd}

xcore vdda 0 en ring_ptat ring_ref
+ iptat_core iptat ptat_pair1_source ptat_pair1_bulk ptat_pair2_bulk
+ iconst_core iconst const_pair1_source const_pair1_bulk const_pair2_bulk anotherm_core
xbuf_ptat vdda 0 ring_ptat clk_ptat level_buffer
xbuf_ref vdda 0 ring_ref clk_ref level_buffer
cclk_ptat clk_ptat 0 20f
cclk_ref clk_ref 0 20f

vout_ptat iptat_core iptat 0
vout_const iconst_core iconst 0
vbranch_ptat vdda ptat_pair1_source 0
vbulk1_ptat vdda ptat_pair1_bulk 0
vbulk2_ptat vdda ptat_pair2_bulk 0
vbranch_const vdda const_pair1_source 0
vbulk1_const vdda const_pair1_bulk 0
vbulk2_const vdda const_pair2_bulk 0

* 1 V per A of each output current, since .noise takes a voltage output
hsense_ptat sense_ptat 0 vout_ptat 1
hsense_const sense_const 0 vout_const 1

* the default sparse solver: KLU breaks .noise. Where a fresh operating point fails, the run is
* repeated from the nodes of the dc sweep at this temperature (.nodeset in noise_ic.spice)
.option rshunt=1e12
.control
set num_threads=1
op
let op_ptat = i(vout_ptat)
let op_const = i(vout_const)
print op_ptat op_const
noise v(sense_ptat) vsup dec 5 1m 10meg
setplot previous
wrdata noise_ptat.txt onoise_spectrum
noise v(sense_const) vsup dec 5 1m 10meg
setplot previous
wrdata noise_const.txt onoise_spectrum
.endc
.end
