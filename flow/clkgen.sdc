# Clock generator constraints

current_design clkgen

# Drive and loads as in the macro
# clk: 1 ns edges from rail to rail, 0.6 ns between 20 and 80 %
set_input_transition 0.6 [get_ports clk]
set_load 0.100 [get_ports p1]
set_load 0.060 [get_ports p1b]
set_load 0.040 [get_ports p1e]
set_load 0.100 [get_ports p2]
set_load 0.060 [get_ports p2b]

# Bound both clk edges to every phase
# The two NOR gates close a loop through the gap delays. flow/sta.tcl cuts it
# for each edge at the input that the edge cannot reach; a timer that cuts it
# on its own may drop the longest path of either edge.
set phases [get_ports {p1 p1b p1e p2 p2b}]
set_max_delay 8.0 -fall_from [get_ports clk] -to $phases
set_max_delay 8.0 -rise_from [get_ports clk] -to $phases

# Derate by 5 %
set_timing_derate -early 0.95
set_timing_derate -late 1.05
