* anotherm_ctrl d_cosim view, N = 4
* the including deck defines ctrl_cosim_model, because it knows the .vvp path

.subckt anotherm_ctrl_cosim vddd vss clk rst_n en start clk_ptat clk_ref done window
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10 code11 code12 code13
+ vth=0.6 vhigh=1.2 tbridge=10p tedge=100p

* input bridges
ain [clk rst_n en start clk_ptat clk_ref]
+ [d_clk d_rst_n d_en d_start d_clk_ptat d_clk_ref] ctrl_in_bridge
.model ctrl_in_bridge adc_bridge(in_low={vth} in_high={vth}
+ rise_delay={tbridge} fall_delay={tbridge})

* logic, ports in ctrl_cosim_top order
actrl [d_clk d_rst_n d_en d_start d_clk_ptat d_clk_ref]
+ [d_done d_window d_code13 d_code12 d_code11 d_code10 d_code9 d_code8 d_code7
+ d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0] ctrl_cosim_model

* output bridges
aout [d_done d_window d_code0 d_code1 d_code2 d_code3 d_code4 d_code5 d_code6
+ d_code7 d_code8 d_code9 d_code10 d_code11 d_code12 d_code13]
+ [done window code0 code1 code2 code3 code4 code5 code6 code7 code8 code9
+ code10 code11 code12 code13] ctrl_out_bridge
.model ctrl_out_bridge dac_bridge(out_low=0 out_high={vhigh} out_undef={vhigh/2}
+ t_rise={tedge} t_fall={tedge})

.ends anotherm_ctrl_cosim
