# Sign-off STA of the routed llatune_cal, one corner and one period per session (OpenSTA `sta`).
# Environment, set by flow/run.sh:
#   STA_LIB     the corner's Liberty (ss_n40C_1v60 for setup, ff_n40C_1v95 for hold)
#   STA_NETLIST the routed netlist (6_final.v), STA_SPEF its parasitics (6_final.spef, OpenRCX)
#   STA_PERIOD  the clock period in ns (100 or 20)
#   STA_REPORT  file for the full path reports
# Prints 'setup_slack_ns = X' and 'hold_slack_ns = X': the worst over every check, recovery and
# removal of rst_n included. Exits non-zero if a file is missing, a check is unconstrained, or a
# slack can't be read.

foreach var {STA_LIB STA_NETLIST STA_SPEF STA_PERIOD STA_REPORT} {
    if {![info exists ::env($var)]} { puts stderr "sta.tcl: $var not set"; exit 2 }
}
foreach var {STA_LIB STA_NETLIST STA_SPEF} {
    if {![file readable $::env($var)]} { puts stderr "sta.tcl: $::env($var) not found"; exit 2 }
}

if {[catch {
    read_liberty $::env(STA_LIB)
    read_verilog $::env(STA_NETLIST)
    link_design llatune_cal

    # The constraints of the flow, at this period, with the tree built (clocks propagated, port
    # budgets from the tree's mean arrival). The SPEF is read before the SDC, so that the mean
    # arrival is measured on the routed wires, and again after, since a load set after a SPEF is
    # timed wrongly until the SPEF is read again ('signoff help timing').
    read_spef $::env(STA_SPEF)
    set ::llatune_period_ns $::env(STA_PERIOD)
    set ::clock_tree_built 1
    source [file join [file dirname [info script]] constraint.sdc]
    read_spef $::env(STA_SPEF)
    # The brief's derates, stated again here so that they bind whatever the SDC says.
    set_timing_derate -early 0.95
    set_timing_derate -late  1.05
} msg]} {
    puts stderr "sta.tcl: $msg"
    exit 3
}

# Recovery and removal of rst_n are timed as setup and hold.
set sta_recovery_removal_checks_enabled 1

set report $::env(STA_REPORT)
set check_file $report.check_setup

# Every endpoint constrained, no loop, no unclocked register: check_setup prints nothing when clean.
# (Reports go to files by the commands' own '>' redirection, which passes errors on.)
check_setup -verbose > $check_file
set fh [open $check_file r]
set check_out [read $fh]
close $fh
if {[string trim $check_out] ne ""} {
    puts stderr "sta.tcl: check_setup is not clean:\n$check_out"
    exit 4
}

# Full reports for the log: the worst setup (recovery included) and hold (removal included) paths.
report_checks -path_delay max -group_path_count 5 -fields {slew cap} -digits 3 > $report
report_checks -path_delay min -group_path_count 5 -fields {slew cap} -digits 3 >> $report
report_wns -digits 3 >> $report
report_tns -digits 3 >> $report
report_check_types -max_slew -max_capacitance -max_fanout -violators >> $report

set setup [sta::worst_slack_cmd max]
set hold  [sta::worst_slack_cmd min]
foreach {name value} [list setup_slack_ns $setup hold_slack_ns $hold] {
    if {![string is double -strict $value] || abs($value) > 1e-3} {
        # worst_slack_cmd returns seconds; a value of 1e30 means nothing was constrained.
        puts stderr "sta.tcl: no $name (got '$value')"
        exit 5
    }
    puts [format "%s = %.4f" $name [sta::time_sta_ui $value]]
}
exit 0
