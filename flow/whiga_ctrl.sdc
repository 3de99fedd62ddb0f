source /opt/signoff/sdc.tcl

# clock
create_clock -name clk -period 25.0 [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [get_clocks clk]
}

# drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# 5% derate on cell and net delays at both corners
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# comparator outputs
# A strobe rises on a falling clock edge, and its digit is registered on the
# falling edge 75 ns later. cmp is timed from the strobe's edge to the next
# falling edge, a third of that, with half a period left to the comparators.
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -clock_fall -max 12.5 [get_ports {cmp[*]}]
set_input_delay {*}$outside -clock_fall -min 0.0 [get_ports {cmp[*]}]

# outputs
# Phases change on both clock edges, so every output must settle within
# 5 ns of either edge, which keeps the 12.5 ns gaps between phases.
set outputs [all_outputs]
set_output_delay {*}$outside -max 7.5 $outputs
set_output_delay {*}$outside -min 0.0 $outputs
set_output_delay {*}$outside -clock_fall -max 7.5 -add_delay $outputs
set_output_delay {*}$outside -clock_fall -min 0.0 -add_delay $outputs

# asynchronous inputs
# pd clears every register and is synchronised by pd_meta, start by
# start_meta and start_sync. Every other register holds its reset value until
# pd_meta has fallen, so the release needs only to reach all of them within
# half a period. Hold and removal checks of both inputs are dropped.
set asynchronous [get_ports {pd start}]
set_input_delay 0.0 -clock clk $asynchronous
set_max_delay 12.5 -ignore_clock_latency -from $asynchronous
set_false_path -hold -from $asynchronous
