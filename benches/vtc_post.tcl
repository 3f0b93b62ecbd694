source [file join [file dirname [info script]] .. lib measure.tcl]

set rows [measure::read_table [file join $env(SIGNOFF_DIR) vtc.dat] 2]
if {[llength $rows] != 13} {
    error "vtc.dat: [llength $rows] inputs, 13 expected"
}

# full scale is the gain times the 300 mV input span
set result [measure::linearity [measure::column $rows 0] [measure::column $rows 1] 300.0]
puts [format "linearity_pct = %.4f" [dict get $result linearity_pct]]
puts [format "gain_ps_per_mv = %.4f" [dict get $result slope]]
