###############################################################################
# Created by write_sdc
###############################################################################
current_design dac_logic
###############################################################################
# Timing Constraints
###############################################################################
create_clock -name clk -period 100.0000 [get_ports {clk}]
set_clock_uncertainty -setup 0.2000 clk
set_clock_uncertainty -hold 0.0500 clk
set_propagated_clock [get_clocks {clk}]
set_input_delay 0.0000 -clock [get_clocks {clk}] -min -add_delay -reference_pin [get_pins {code_q[6]$_DFF_PN0_/CLK}] [get_ports {code[0]}]
set_input_delay 20.0000 -clock [get_clocks {clk}] -max -add_delay -reference_pin [get_pins {code_q[6]$_DFF_PN0_/CLK}] [get_ports {code[0]}]
###############################################################################
# Environment
###############################################################################
set_load -pin_load 0.0100 [get_ports {b[0]}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
###############################################################################
# Design Rules
###############################################################################
