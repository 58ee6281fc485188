current_design dac_logic

set clk_period 100
set io_share 0.2
set inputs [list {*}[get_ports code*] [get_ports range] [get_ports rst_n]]
set outputs [all_outputs]

# CLOCK
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# DERATES
# Set here, they pass through write_sdc into the constraints of every later step and of the final report.
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# DRIVERS AND LOADS
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $inputs
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports clk]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports ack]
set_load 0.01 $outputs

# PORT DELAYS
# The delays count from the mean clock arrival at the registers once the tree is built. The reset is released in
# step with clk by the logic that drives it, so it is timed like the code inputs.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max [expr {$clk_period * $io_share}] $inputs
set_input_delay {*}$outside -min 0 $inputs
set_output_delay {*}$outside -max [expr {$clk_period * $io_share}] $outputs
set_output_delay {*}$outside -min 0 $outputs

# RANGE ACKNOWLEDGE
# ack is not timed. It is rng delayed by the RC of range_hold, so it bears no relation to clk, reaches no flip-flop
# and only gates the segment lines, whose few nanoseconds of delay are nothing against the microseconds of the hold.
set_false_path -from [get_ports ack]

# RANGE TO THE SEGMENT LINES
# range also reaches every segment line through the hold, with no register between. That path keeps the check from
# the input delay to the output delay, because the hold must be at the lines before the next rising edge, which can
# load the new range and the new code. After that edge, range must stay until rng has reached the hold, which the
# port delays here do not check. The datasheet gives it as the hold time of the range input.
