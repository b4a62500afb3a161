# llatune_cal: timing constraints, for the flow and for sign-off STA (flow/sta.tcl).
# The period is ::llatune_period_ns when the caller sets it, else 20 ns: the flow routes at the
# 50 MHz, a timing margin only (the trim is shown at 10 MHz alone, design review R19); STA judges 100 ns (10 MHz start-up clock) and 20 ns.
# Port budgets count from the mean clock arrival at the registers once the tree is built
# ('signoff help timing'): source it again after CTS with ::clock_tree_built = 1.

current_design llatune_cal

if {![info exists ::llatune_period_ns]} { set ::llatune_period_ns 20.0 }
set period $::llatune_period_ns
set io_pct 0.2    ;# 20 % of the period outside the block, at each port

create_clock -name clk -period $period [get_ports clk]
# Jitter and skew beyond the model: small against a 20 ns period.
set_clock_uncertainty -setup 0.2  [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# 5 % on cells and nets, early and late: on-chip variation beyond the corner's Liberty.
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# Inputs come from standard cells (user logic for d, the comparator's output stage for cmp,
# the reset source for rst_n); the clock too.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
# Outputs drive switch gates in the analog core (a few fF each); 20 fF assumes ~100 um of wire more.
set_load 0.020 [all_outputs]

# Budgets against the mean arrival of the tree (before the tree: the ideal clock).
set signoff_sdc_tcl /opt/signoff/sdc.tcl
if {[info exists ::env(SIGNOFF_SDC_TCL)]} { set signoff_sdc_tcl $::env(SIGNOFF_SDC_TCL) }
if {![file readable $signoff_sdc_tcl]} { error "constraint.sdc: $signoff_sdc_tcl not found" }
source $signoff_sdc_tcl
set outside [at_mean_arrival clk]

# rst_n is asynchronous: its recovery and removal checks need a budget like any input.
set data_in [get_ports {d[*] cmp rst_n}]
set_input_delay  {*}$outside -max [expr {$io_pct * $period}] $data_in
set_input_delay  {*}$outside -min 0.0 $data_in
set_output_delay {*}$outside -max [expr {$io_pct * $period}] [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]
