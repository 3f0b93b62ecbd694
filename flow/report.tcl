set results $::env(FLOW_RESULTS)

define_corners slow fast
foreach corner {slow fast} {
    foreach library $::env([string toupper $corner]_LIB_FILES) {
        read_liberty -corner $corner $library
    }
}
read_db [file join $results 6_final.odb]
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef [file join $results 6_final.spef]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

foreach corner {slow fast} {
    report_checks -path_delay max -corner $corner -group_path_count 3 -format full_clock_expanded
    report_checks -path_delay min -corner $corner -group_path_count 3 -format full_clock_expanded
}
report_check_types -max_slew -max_capacitance -max_fanout -violators

foreach corner {slow fast} {
    puts [format "setup_slack_%s_ns = %.4f" $corner [sta::worst_slack -max -corner $corner]]
    puts [format "hold_slack_%s_ns = %.4f" $corner [sta::worst_slack -min -corner $corner]]
}
