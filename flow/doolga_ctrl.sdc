# Doolga control logic constraints
# Times in ns and loads in pF, as in the kit's Liberty.

current_design doolga_ctrl

set period 500.0

# 2 MHz system clock
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 1.0 [get_clocks clk]
set_clock_uncertainty -hold 0.1 [get_clocks clk]

# derates on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drivers and loads
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.02 [get_ports {g_core[*] pd_core pre_core}]
set_load 0.05 [get_ports ready]

# gain word, changed by the system at the CLK falling edge
set_input_delay -clock clk -clock_fall -max 20.0 [get_ports {gain[*]}]
set_input_delay -clock clk -clock_fall -min 1.0 [get_ports {gain[*]}]

# word, power-down and preset into the analog core
# The core takes G in p1 through latches that close at the CLK falling edge,
# so each must settle a margin ahead of that edge.
set_output_delay -clock clk -clock_fall -max 25.0 [get_ports {g_core[*] pd_core pre_core}]
set_output_delay -clock clk -clock_fall -min 0.0 [get_ports {g_core[*] pd_core pre_core}]

# READY, sampled by the system at the CLK rising edge
set_output_delay -clock clk -max [expr {0.2 * $period}] [get_ports ready]
set_output_delay -clock clk -min 0.0 [get_ports ready]

# asynchronous PD and RST_N
# Both only clear registers at once, and their release is taken through the
# synchroniser, so they keep a bound on delay and lose the hold check.
set_input_delay -clock clk -max 0.0 [get_ports {pd rst_n}]
set_input_delay -clock clk -min 0.0 [get_ports {pd rst_n}]
set_max_delay 20.0 -ignore_clock_latency -from [get_ports {pd rst_n}]
set_false_path -hold -from [get_ports {pd rst_n}]
