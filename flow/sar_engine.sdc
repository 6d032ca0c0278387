# SAR engine constraints

set clk_period 71.43

# Clock
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Propagate the clock once the tree is built
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [get_clocks clk]
}

# Derate both corners
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drive and load the ports
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs -no_clocks]
set_load 0.010 [all_outputs]

# Comparator decision
#
# The comparator decides while clk is high and its SR latch holds comp from about 7 ns
# after the rising edge until the next one. Every register takes it at the falling edge.
set_input_delay -max 10.0 -clock clk [get_ports comp]
set_input_delay -min 0.5 -clock clk [get_ports comp]

# Trim inputs, held from one clock before reset release until ready
set_input_delay -max 10.0 -clock clk [get_ports {trim_load trim_in[*]}]
set_input_delay -min 0.5 -clock clk [get_ports {trim_load trim_in[*]}]

# Reset
#
# rst_n is asynchronous, so it is bounded rather than timed against clk. Its release can
# land at any edge, because every register but the first synchroniser stage holds its
# reset value until the second stage is set.
set_max_delay 10.0 -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# Outputs, launched at the falling edge
#
# The DAC needs 25 ns to settle before the comparator decides at the next rising edge,
# so every output must reach its pin within 10.7 ns of the falling edge.
set_output_delay -max 25.0 -clock clk [all_outputs]
set_output_delay -min 0.0 -clock clk [all_outputs]
