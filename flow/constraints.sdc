# ------------------------------------------------------------------------------
# flow/constraints.sdc    bbpll_ctrl at 250 MHz, in ps and fF
# ------------------------------------------------------------------------------
source /opt/signoff/sdc.tcl

current_design bbpll_ctrl

set ref_period    4000
set port_budget   1000
set detector_out  300
set analog_load   5
set input_driver  BUFx2_ASAP7_75t_R

# ==============================================================================
# Clocks
# ==============================================================================

create_clock -name ref_clk -period $ref_period [get_ports ref_clk]
create_clock -name div_clk -period $ref_period [get_ports div_clk]
set_clock_uncertainty -setup 100 [all_clocks]
set_clock_uncertainty -hold  20  [all_clocks]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# ==============================================================================
# Feedback crossing
# ==============================================================================
# div_clk clocks only the two feedback edge counters (both edges). Their Gray
# codes reach ref_clk through two-flop synchronisers, and div_clk's phase is
# free during acquisition, so the clocks are asynchronous. Setup across is
# bounded to one period, which keeps the Gray bits one code apart at the first
# stage, and hold across is not checked. The reset reaches the counters from
# the ref_clk side and is bounded the same way.
set_max_delay $ref_period -ignore_clock_latency -from [get_clocks div_clk] -to [get_clocks ref_clk]
set_max_delay $ref_period -ignore_clock_latency -from [get_clocks ref_clk] -to [get_clocks div_clk]
set_false_path -hold -from [get_clocks div_clk] -to [get_clocks ref_clk]
set_false_path -hold -from [get_clocks ref_clk] -to [get_clocks div_clk]

# ==============================================================================
# Drivers, loads and derates
# ==============================================================================

set data_inputs [all_inputs -no_clocks]
set_driving_cell -lib_cell $input_driver -pin Y $data_inputs
set_load $analog_load [all_outputs]

set_timing_derate -early -cell_delay 0.95
set_timing_derate -late  -cell_delay 1.05
set_timing_derate -early -net_delay  0.95
set_timing_derate -late  -net_delay  1.05

# ==============================================================================
# Port budgets
# ==============================================================================
# The detector, the register bus and the analog blocks sit next to the logic,
# and every port is budgeted against ref_clk. Budgets count from the mean
# arrival of ref_clk at the registers once the tree is built.

set outside [at_mean_arrival ref_clk]
set_input_delay  {*}$outside -max $port_budget $data_inputs
set_input_delay  {*}$outside -min 0            $data_inputs
set_output_delay {*}$outside -max $port_budget [all_outputs]
set_output_delay {*}$outside -min 0            [all_outputs]

# The detector's late output reaches its rail at most 149 ps after the
# reference edge (ss_hot with doubled wire loads), so it gets a budget of
# about twice that instead of the bus budget.
set_input_delay  {*}$outside -max $detector_out [get_ports late]

# The TDC freezes mon_code as mon_done rises and holds it until the next
# arm, and the monitor reads it on the third ref_clk edge after mon_done,
# behind mon_done's two-flop synchroniser. Setup from mon_code is checked
# over two reference cycles, and hold at the first edge.
set_multicycle_path -setup 2 -from [get_ports {mon_code[*]}]
set_multicycle_path -hold  1 -from [get_ports {mon_code[*]}]
