* anotherm_analog: core and level buffers into the logic

.include anotherm_core.sp

.subckt anotherm_analog vdda vss en clk_ptat clk_ref
xcore vdda vss en ring_ptat ring_ref anotherm_core
xbuf_ptat vdda vss ring_ptat clk_ptat level_buffer
xbuf_ref vdda vss ring_ref clk_ref level_buffer
.ends
