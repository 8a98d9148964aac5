foreach name {FLOW_CORNER FLOW_RESULTS FLOW_SDC FLOW_LIBERTY FLOW_RCX_RULES} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set"
    }
}
set corner $::env(FLOW_CORNER)
set results $::env(FLOW_RESULTS)

# RC CORNER
# The kit's extraction rules are nominal; the slow corner takes 11 % more
# resistance and capacitance, the fast one 11 % less.
switch -- $corner {
    slow {set rc 1.11}
    fast {set rc 0.89}
    default {error "unknown corner $corner"}
}

# DESIGN
foreach liberty $::env(FLOW_LIBERTY) {
    read_liberty $liberty
}
read_db [file join $results 6_final.odb]
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]

# PARASITICS
set spef [file join $results 6_final_$corner.spef]
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(FLOW_RCX_RULES)
adjust_rc -res_factor $rc -cc_factor $rc -gndc_factor $rc
write_spef $spef
read_spef $spef

# DERATE AND SLACK
set sta_recovery_removal_checks_enabled 1
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05

# check_setup returns 1 when it finds nothing to report.
set clean [check_setup -verbose -unconstrained_endpoints -no_clock -no_input_delay -loops \
    -generated_clocks -multiple_clock]
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
puts "constraints_clean = $clean"
puts "setup_slack_ns = [format %.4f [sta::worst_slack -max]]"
puts "hold_slack_ns = [format %.4f [sta::worst_slack -min]]"
