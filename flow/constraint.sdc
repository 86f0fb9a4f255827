current_design anotherm_ctrl

set clk_period 10.0

# host clock
create_clock -name clk -period $clk_period [get_ports clk]

# ring clocks: ptat at the ring's specified ceiling of 100 MHz, reference at
# 35.7 MHz, both at least 25% above the rings' fastest figures on the extracted
# core (78.7 MHz at fast, 125 C, 1.08 V and 27.9 MHz at fast, -40 C, 1.32 V)
create_clock -name clk_ptat -period 10.0 [get_ports clk_ptat]
create_clock -name clk_ref -period 28.0 [get_ports clk_ref]
set_input_transition 0.2 [get_ports {clk_ptat clk_ref}]

# no path between the clocks is timed: flags cross through two-flop
# synchronisers, the ring domains are cleared asynchronously, and clk samples
# the count bus only after the ptat domain has stopped and said so through a
# synchroniser
set_clock_groups -asynchronous -group clk -group clk_ptat -group clk_ref

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# host ports
set host_inputs [get_ports {rst_n en start}]
set host_outputs [get_ports {code[*] done}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $host_inputs
set_input_delay -max 3.0 -clock clk $host_inputs
set_input_delay -min 0.5 -clock clk $host_inputs
set_output_delay -max 3.0 -clock clk $host_outputs
set_output_delay -min 0.0 -clock clk $host_outputs
set_load 0.01 $host_outputs
