source [file join [file dirname [info script]] .. lib measure.tcl]

set result [measure::trim_shifts [measure::read_table [file join $env(SIGNOFF_DIR) trim.dat] 3]]
foreach name {low_mv high_mv step_mv step_spread_pct} {
    puts [format "%s = %.4f" $name [dict get $result $name]]
}
puts "monotonic = [dict get $result monotonic]"
puts [format "fit_gain_ps_per_mv = %.4f" [dict get $result gain_ps_per_mv]]
