current_design column_logic

# clock
create_clock -name clk -period 10.0 [get_ports clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drive and load
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]
set_max_fanout 8 [current_design]

# global count
# Only the code latch takes the count. OpenSTA checks its setup against the falling
# edge after the edge that launched the count, borrowing from the rising edge that
# opens the latch, and its hold against the falling edge one cycle earlier. That is
# the latch's own timing, so no exception is set.
set_input_delay -clock clk -min 0.5 [get_ports {global_count[*]}]
set_input_delay -clock clk -max 3.0 [get_ports {global_count[*]}]

# The windows switch together with the falling clock edge and share its 0.2 ns ramp.
set_input_delay -clock clk -clock_fall -min 0.0 [get_ports {reset_window signal_window}]
set_input_delay -clock clk -clock_fall -max 0.2 [get_ports {reset_window signal_window}]

# The comparator and the reset are asynchronous. Each keeps a bound on its own
# wire but no hold check. The comparator is timed from the synchroniser's first
# stage on, and the reset is released while every clock gate is closed.
set_input_delay -clock clk 0.0 [get_ports {cmp rst_n}]
set_max_delay -ignore_clock_latency -from [get_ports {cmp rst_n}] 5.0
set_false_path -hold -from [get_ports {cmp rst_n}]

# The readout takes the code and flags in a later line, long after they settle.
# A register on the next rising edge with 2 ns of wire is timed all the same.
set_output_delay -clock clk -max 2.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]
