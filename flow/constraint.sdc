# ot_search: CLK from the tester at 1 MHz, every other input asynchronous to it

source /opt/signoff/sdc.tcl

set period 1000.0

# Port groups. A pattern that matches nothing, or a port in no group or in two, stops the flow.
proc port_group {args} {
    set found {}
    foreach pattern $args {
        set match [get_ports -quiet $pattern]
        if {![llength $match]} { error "constraint.sdc: no port matches $pattern" }
        lappend found {*}$match
    }
    return $found
}

set clock_port  [port_group clk]
set comparators [port_group above below bias_ok]
set commands    [port_group start load {code_in[*]}]
set reset       [port_group rst_n]
set trim        [port_group {en_n[*]} {en_r[*]}]
set readout     [port_group {code[*]} done sat]

set grouped [lmap port [concat $clock_port $comparators $commands $reset $trim $readout] {get_full_name $port}]
set stray {}
foreach port [concat [all_inputs] [all_outputs]] {
    if {[llength [lsearch -all -exact $grouped [get_full_name $port]]] != 1} { lappend stray [get_full_name $port] }
}
if {[llength $stray]} { error "constraint.sdc: ports in no group or in two: $stray" }

# clock
create_clock -name clk -period $period $clock_port
if {[info exists ::clock_tree_built] && $::clock_tree_built} { set_propagated_clock [all_clocks] }

# Setup allows 1 ns of period jitter on the tester's CLK. Hold compares one edge with
# itself, so it only carries the skew that the tree estimate misses.
set_clock_uncertainty -setup 1.0 [get_clocks clk]
set_clock_uncertainty -hold 0.1 [get_clocks clk]

# derate, early and late, on cells and nets
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05

# drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [concat $clock_port $commands $reset]
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_1 -pin Y $comparators
set_load 0.05 $trim
set_load 0.1 $readout

# Asynchronous inputs start their paths at a zero input delay, and the bounds below
# take the place of the clock's.
set asynchronous [concat $comparators $commands $reset]
set_input_delay 0 {*}[at_mean_arrival clk] $asynchronous

# ABOVE, BELOW, BIAS_OK, START and LOAD may change at any time and each enters
# through a two-flop synchronizer, so their only bound is a short route (10 ns, a
# hundredth of the period). CODE_IN is sampled every clock but used only on LOAD's
# synchronized edge, at least one period after it settles.
set_max_delay 10 -ignore_clock_latency -from [concat $comparators $commands]

# CODE_IN is held for three periods with LOAD by protocol, and the comparator and
# command inputs have no common edge with CLK, so a hold check on them means nothing.
set_false_path -hold -from [concat $comparators $commands]

# RST_N may be released at any time. Until a command's synchronized edge every
# register keeps its reset value except the step timer, which every command restarts,
# and the input flops, which only follow their inputs. A release split across two
# clocks is therefore harmless. Recovery keeps the same short bound as the other
# inputs and removal is not checked.
set_max_delay 10 -ignore_clock_latency -from $reset
set_false_path -hold -from $reset

# outputs: the trim switches get half a period, the readout pins a fifth
set_output_delay -max [expr {0.5 * $period}] {*}[at_mean_arrival clk] $trim
set_output_delay -max [expr {0.2 * $period}] {*}[at_mean_arrival clk] $readout
set_output_delay -min 0 {*}[at_mean_arrival clk] [concat $trim $readout]
