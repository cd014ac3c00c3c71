# ------------------------------------------------------------------------------
# flow/constraints.sdc    bbpll_ctrl at 250 MHz, in ps and fF
# ------------------------------------------------------------------------------
source /opt/signoff/sdc.tcl

current_design bbpll_ctrl

set ref_period    4000
set div_period    830
set port_budget   1000
set detector_out  300
set analog_load   5
set input_driver  BUFx2_ASAP7_75t_R

# ==============================================================================
# Clocks
# ==============================================================================

create_clock -name ref_clk -period $ref_period [get_ports ref_clk]
create_clock -name div_clk -period $div_period [get_ports div_clk]
set_clock_uncertainty -setup 100 [all_clocks]
set_clock_uncertainty -hold  20  [all_clocks]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# ==============================================================================
# Feedback crossing
# ==============================================================================
# div_clk clocks the two feedback edge counters (both edges), the
# stopped-reference watch and the synchroniser that releases their reset.
# It is created at 830 ps, the rate of the top band at ff_cold divided by
# N = 13 during the band search.
#
# The clocks are asynchronous, because div_clk's phase is free during
# acquisition. The Gray codes reach ref_clk through two-flop synchronisers,
# and the path from div_clk is bounded by one div_clk period of datapath
# alone, which keeps the Gray bits at the first stage at most one code apart.
# OpenSTA has no -datapath_only, and -ignore_clock_latency is its form of
# that bound. Paths from ref_clk (the reference Gray count and the reset of
# the div_clk synchroniser) are bounded by one reference period the same way.
set_max_delay $div_period -ignore_clock_latency -from [get_clocks div_clk] -to [get_clocks ref_clk]
set_max_delay $ref_period -ignore_clock_latency -from [get_clocks ref_clk] -to [get_clocks div_clk]

# Hold and removal across the clocks are not checked, because every path
# between their flops ends at a two-flop synchroniser, which takes any
# arrival. These are the Gray counts and, from ref_clk, the asynchronous
# clear of the div_clk reset synchroniser. Its release into the counters and
# the watch is a div_clk path, whose recovery and removal are timed.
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

# A ref_clk without a source port reaches no register, and no budget can
# count from it. The ports are then left unbudgeted with a warning, so the
# timing check after floorplan reports them unconstrained instead of the
# flow stopping here.
if {[llength [get_property [get_clocks ref_clk] sources]]} {
    set outside [at_mean_arrival ref_clk]
    set_input_delay  {*}$outside -max $port_budget $data_inputs
    set_input_delay  {*}$outside -min 0            $data_inputs
    set_output_delay {*}$outside -max $port_budget [all_outputs]
    set_output_delay {*}$outside -min 0            [all_outputs]

    # The detector's late output reaches its rail at most 149 ps after the
    # reference edge (ss_hot with doubled wire loads), so it gets a budget of
    # about twice that. The logic takes it on the falling edge, 2 ns away
    # from any change, so its minimum delay of 0 holds no hazard.
    set_input_delay  {*}$outside -max $detector_out [get_ports late]

    # ref_lost, a div_clk flop, gates out_en, lock and loss_of_lock. It rises
    # only while the reference is stopped and falls only after the sequencer
    # has gated those outputs itself, so no reference edge sees it move.
    set_false_path -from [get_clocks div_clk] -to [get_ports {out_en lock loss_of_lock}]
} else {
    puts "Warning: ref_clk has no source port, so the ports are left without budgets."
}

# The TDC freezes mon_code as mon_done rises and holds it until the next
# arm, and the monitor reads it on the third ref_clk edge after mon_done,
# behind mon_done's two-flop synchroniser. Setup from mon_code is checked
# over two reference cycles, and hold at the first edge.
set_multicycle_path -setup 2 -from [get_ports {mon_code[*]}]
set_multicycle_path -hold  1 -from [get_ports {mon_code[*]}]
