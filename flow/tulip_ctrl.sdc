# ------------------------------------------------------------------------------
# tulip_ctrl.sdc  Clocks, crossing and port budgets of the control logic
# ------------------------------------------------------------------------------
current_design tulip_ctrl
source /opt/signoff/sdc.tcl

# Clocks
create_clock -name ref -period 10.0 [get_ports clk]
create_clock -name mon -period 6.25 [get_ports mon_clk]
set_clock_uncertainty -setup 0.20 [all_clocks]
set_clock_uncertainty -hold  0.05 [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# Ports
set ref_inputs [get_ports {rst_n reg_addr* reg_wdata* reg_we}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]
set_max_fanout 8 [current_design]

# Monitor crossing
# The window samples carries and mon_state only once the gate has closed and
# the prescaler is parked, and the reset reaches the carry counter while
# mon_clk is still, so both directions carry a static word. Hold is false and
# setup keeps a bound of one destination period.
set_max_delay 10.0 -ignore_clock_latency -from [get_clocks mon] -to [get_clocks ref]
set_max_delay 6.25 -ignore_clock_latency -from [get_clocks ref] -to [get_clocks mon]
set_false_path -hold -from [get_clocks mon] -to [get_clocks ref]
set_false_path -hold -from [get_clocks ref] -to [get_clocks mon]
set_input_delay 1.0 -clock mon [get_ports mon_state*]

# Neighbours in the ref domain launch and capture at the mean tree arrival
set outside [at_mean_arrival ref]
set_input_delay  {*}$outside -max 3.0 $ref_inputs
set_input_delay  {*}$outside -min 0.3 $ref_inputs
set_output_delay {*}$outside -max 3.0 [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]
