# sequencer timing constraints
current_design sequencer

set clk_period 100.0
set fpulse_period 300.0

create_clock -name clk -period $clk_period [get_ports clk]

# the converter pulse, at most about 3 MHz during a wake recharge
create_clock -name fpulse -period $fpulse_period [get_ports fpulse]

# The Gray count crosses from fpulse into clk through a two-stage synchroniser. The
# release of rst_n at the fpulse registers goes untimed with it.
set_clock_groups -name fpulse_crossing -asynchronous -group [get_clocks clk] -group [get_clocks fpulse]

# margins
set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ports
set inputs [all_inputs -no_clocks]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Port delays count from the mean clock arrival at the registers once the tree is built.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max [expr {0.2 * $clk_period}] $inputs
set_input_delay {*}$outside -min 1.0 $inputs
set_output_delay {*}$outside -max [expr {0.2 * $clk_period}] [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]
