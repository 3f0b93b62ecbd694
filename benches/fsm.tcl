source [file join [file dirname [info script]] .. lib measure.tcl]

set folder $env(SIGNOFF_DIR)
set sources {benches/fsm_tb.sv rtl/trim_search.sv model/intvtc_model.sv}
set image [file join $folder fsm.vvp]
set log [file join $folder fsm.log]

file delete $image $log
foreach source $sources {
    if {![file readable $source]} {
        error "fsm: $source is missing"
    }
}

if {[catch {exec iverilog -g2012 -Wall -o $image {*}$sources 2>@1} message]} {
    error "fsm: iverilog failed: $message"
}
if {[catch {exec vvp -n $image > $log 2>@1} message]} {
    error "fsm: vvp failed ($message), see $log"
}

set handle [open $log r]
set text [read $handle]
close $handle
if {![regexp -line {\$finish called} $text]} {
    error "fsm: the testbench did not finish, see $log"
}

foreach name {failures reset_unknowns} {
    puts [format "%s = %d" $name [expr {int([measure::log_figure $text $name])}]]
}
