set config crossings/crossings.toml
set corners {ff_1p08V_110C ss_1p08V_m40C_bcs ss_1p08V_110C_bcs ff_1p32V_m40C_wcs}
set benches {bias vtc trim clock_gen arbiter comparator tdc}
set jobs 3

foreach {option value} $argv {
    switch -- $option {
        -benches {set benches $value}
        -jobs {set jobs $value}
        default {
            puts stderr "usage: tclsh crossings/run.tcl ?-benches {NAME ...}? ?-jobs N?"
            exit 2
        }
    }
}

# one call per bench, so that a missing or failing bench does not stop the others. The
# mismatch samples belong to the typical corner and are left out here
set failed {}
foreach bench $benches {
    puts "== $bench at [join $corners {, }]"
    if {[catch {exec signoff sim $config $bench --corner [join $corners ,] --samples 0 -j $jobs >@ stdout 2>@ stderr}]} {
        lappend failed $bench
    }
}

if {[llength $failed] > 0} {
    puts stderr "crossings failed for: [join $failed {, }]"
    exit 1
}
puts "crossings ran: [join $benches {, }]"
