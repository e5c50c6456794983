current_design pll_ctrl

# clk_ctl is ref_in divided by 2; fb is the VCO divided by 32, which reaches
# 222 MHz at the top of the highest band with vctrl at the top of its range
create_clock -name clk_ctl -period 10.0 [get_ports clk_ctl]
create_clock -name fb -period 4.5 [get_ports fb]
set_clock_uncertainty 0.1 [all_clocks]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# register port, synchronous to clk_ctl at its pin
set register_inputs [get_ports {reg_addr[*] reg_wdata[*] reg_we}]
set_input_delay -clock clk_ctl -max 4.0 $register_inputs
set_input_delay -clock clk_ctl -min 0.5 $register_inputs
set_output_delay -clock clk_ctl -max 4.0 [get_ports {reg_rdata[*]}]
set_output_delay -clock clk_ctl -min 0.0 [get_ports {reg_rdata[*]}]

# controls of the analog blocks, which act within a clk_ctl cycle
set controls [get_ports {lock cal_fail band[*] vco_en cp_en preset pfd_clr div_rst_n}]
set_output_delay -clock clk_ctl -max 2.0 $controls
set_output_delay -clock clk_ctl -min 0.0 $controls

# rst_n is asserted at any time and released through a synchroniser in each
# domain, so its paths are bounded like a crossing and have no hold check
set_input_delay -clock clk_ctl 0.0 [get_ports rst_n]
set_max_delay -ignore_clock_latency -from [get_ports rst_n] 4.0
set_false_path -hold -from [get_ports rst_n]

# clk_ctl and fb are asynchronous. Every crossing goes through a two-flop
# synchroniser or is read only after a synchronised handshake, so each path
# is bounded to under one fb period and has no hold check.
set_max_delay -ignore_clock_latency -from [get_clocks clk_ctl] -to [get_clocks fb] 4.0
set_max_delay -ignore_clock_latency -from [get_clocks fb] -to [get_clocks clk_ctl] 4.0
set_false_path -hold -from [get_clocks clk_ctl] -to [get_clocks fb]
set_false_path -hold -from [get_clocks fb] -to [get_clocks clk_ctl]
