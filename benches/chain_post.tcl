source [file join [file dirname [info script]] .. lib measure.tcl]

set rows [measure::read_table [file join $env(SIGNOFF_DIR) chain.dat] 66]
if {[llength $rows] != 15} {
    error "chain.dat: [llength $rows] conversions, 15 expected"
}
set vdd $env(SIGNOFF_VDD)

# conversion 0 is the warm-up, 1 to 12 the staircase, 13 zero input, 14 the full-scale ramp
set codes {}
set first_errors 0
foreach row [lrange $rows 1 end] {
    lassign $row conversion vin
    set conversion [expr {int($conversion)}]
    set code [measure::thermometer_code [lrange $row 2 64] $vdd]
    set first [measure::thermometer_code [list [lindex $row 65]] $vdd]
    puts "code_$conversion = $code"
    puts "first_$conversion = $first"
    if {$conversion == 13} {
        set code_zero $code
    }
    if {$conversion <= 12} {
        lappend codes $code

        # core P fires first for a negative input
        if {$first != ($vin < 0)} {
            incr first_errors
        }
    }
}

puts "monotonic = [measure::strictly_increasing $codes]"
puts "code_low = [lindex $codes 0]"
puts "code_high = [lindex $codes end]"
puts "code_zero = $code_zero"
puts "first_errors = $first_errors"
