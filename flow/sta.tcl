#-------------------------------------------------------------------------------
# sta.tcl  Routed register's slack at one corner (OpenSTA)
#-------------------------------------------------------------------------------
# Usage: sta -no_splash -exit flow/sta.tcl, with CTRL_LIB (one corner's
# Liberty), CTRL_NETLIST (6_final.v), CTRL_SPEF (6_final.spef) and CTRL_SDC
# in the environment. Prints setup_slack_ns and hold_slack_ns, each the
# worst over setup and recovery, or hold and removal.
foreach var {CTRL_LIB CTRL_NETLIST CTRL_SPEF CTRL_SDC} {
    if {![info exists ::env($var)] || ![file readable $::env($var)]} {
        puts stderr "sta.tcl: $var missing or unreadable"
        exit 1
    }
}

read_liberty $::env(CTRL_LIB)
read_verilog $::env(CTRL_NETLIST)
link_design ctrl

set ::clock_tree_built 1
read_sdc $::env(CTRL_SDC)
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late  1.05
set sta_recovery_removal_checks_enabled 1
read_spef $::env(CTRL_SPEF)

# Every port constrained, every endpoint timed, no loop
if {![check_setup -verbose]} {
    puts stderr "sta.tcl: check_setup found unconstrained or untimed paths"
    exit 1
}
report_parasitic_annotation
report_checks -path_delay max -fields {slew cap} -digits 3
report_checks -path_delay min -fields {slew cap} -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

set setup [worst_slack -max]
set hold  [worst_slack -min]
foreach slack [list $setup $hold] {
    if {abs($slack) > 1e6} {
        puts stderr "sta.tcl: no constrained path"
        exit 1
    }
}
puts [format "setup_slack_ns = %.4f" $setup]
puts [format "hold_slack_ns = %.4f" $hold]
