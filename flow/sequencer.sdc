# Sequencer constraints

set period 4.0
set io_delay [expr {0.2 * $period}]

# Clocks
# The gated clock needs no clock of its own, since clk reaches it through clock_gate
create_clock -name clk -period $period [get_ports clk]
# req clocks the request flag and pol_held; its period only bounds the path from busy to pol_held
create_clock -name req -period $period [get_ports req]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# Derate every path by 5%
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Ports
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {rst_n req pol}]
set_load 0.02 [all_outputs]
set_input_delay $io_delay -clock req [get_ports pol]
set_input_delay $io_delay -clock clk [get_ports rst_n]
set_output_delay $io_delay -clock clk [get_ports {bias_en arm fire pol_q busy}]

# Crossings between req and clk
# The flag enters the clk domain through the two-stage synchronizer, and pol_held has settled a cycle before pol_q loads it
set_max_delay -ignore_clock_latency $period -from [get_clocks req] -to [get_clocks clk]
# A request comes at any phase of clk, so the crossing has no hold relation
set_false_path -hold -from [get_clocks req] -to [get_clocks clk]
# run and rst_n reset the flag and freeze pol_held at any phase of req
set_max_delay -ignore_clock_latency $period -from [get_clocks clk] -to [get_clocks req]
# The same crossing seen from req has no hold relation either
set_false_path -hold -from [get_clocks clk] -to [get_clocks req]
