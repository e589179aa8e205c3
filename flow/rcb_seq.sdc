# Sequencer constraints

source /opt/signoff/sdc.tcl

# Clock
create_clock -name clk -period 10.0 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Derates: 5 % on cells and nets
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05

# Drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
# Each output drives one level shifter's 1.8 V input inverter (about 4 fF) and its wire
set_load 0.01 [all_outputs]

# Port budgets
# Counted from the registers' mean clock arrival once the tree is built ('signoff help timing')
set outside [at_mean_arrival clk]

# rst_n comes from a reset synchroniser on clk, so its release is timed (recovery and removal)
set_input_delay {*}$outside -max 2.0 [get_ports rst_n]
set_input_delay {*}$outside -min 0.0 [get_ports rst_n]

# boost_len is a static configuration pin: half a period bounds a change from a register on clk,
# and its hold check stays
set_input_delay {*}$outside -max 5.0 [get_ports {boost_len[*]}]
set_input_delay {*}$outside -min 0.0 [get_ports {boost_len[*]}]

# No register captures the outputs: the level shifters follow them, so each output settles within
# 3 ns of its clock edge and every row edge stays in its own cycle
set_output_delay {*}$outside -max 7.0 [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]
