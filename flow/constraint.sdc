current_design rx_ctrl

source /opt/signoff/sdc.tcl

set clk_period 3.2

# clocks
create_clock -name clk312 -period $clk_period [get_ports clk312]

# on the buffer after the divider's flop, which also drives the clk156 port
create_generated_clock -name clk156 -source [get_ports clk312] -divide_by 2 [get_pins u_gearbox.u_clk156_buf/X]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# 5 % on every cell and net, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ports
set inputs [all_inputs -no_clocks]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $inputs
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports clk312]
set_load 0.010 [all_outputs]

# the trees load d on the falling edge of clk312
set tree_clock [at_mean_arrival clk312]
set_input_delay {*}$tree_clock -clock_fall -max 0.6 [get_ports d*]
set_input_delay {*}$tree_clock -clock_fall -min 0.1 [get_ports d*]

# register bus and outputs, 40 % of a clk156 period outside
set word_clock [at_mean_arrival clk156]
set bus_inputs [get_ports {reg_addr* reg_wdata* reg_we}]
set_input_delay {*}$word_clock -max [expr {0.4 * 2 * $clk_period}] $bus_inputs
set_input_delay {*}$word_clock -min 0.1 $bus_inputs
set word_outputs [get_ports {word* word_valid reg_rdata* trim* loop_en}]
set_output_delay {*}$word_clock -max [expr {0.4 * 2 * $clk_period}] $word_outputs
set_output_delay {*}$word_clock -min 0.0 $word_outputs

# asynchronous inputs keep a bound on their skew, and have no hold
set asynchronous [get_ports {rst_n ofs_hi ofs_lo sd_raw}]
set_input_delay 0.0 -clock clk312 $asynchronous
set_max_delay $clk_period -ignore_clock_latency -from $asynchronous
set_false_path -hold -from $asynchronous

# pair_q and the released reset change only on clk312 edges where clk156 falls (rx_gearbox, rx_reset_sync), so
# every clk156 flop that they reach holds for half a clk156 period
set_multicycle_path -hold -start 1 -from [get_clocks clk312] -to [get_clocks clk156]
