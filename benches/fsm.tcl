source [file join [file dirname [info script]] .. lib measure.tcl]

# With a netlist of the flow as its argument, the bench runs on that netlist
# and the kit's cell models in place of the RTL.
set folder $env(SIGNOFF_DIR)
set image [file join $folder fsm.vvp]
set log [file join $folder fsm.log]
set options {}
if {[llength $argv] == 0} {
    set sources {benches/fsm_tb.sv rtl/trim_search.sv model/intvtc_model.sv}
} elseif {[llength $argv] == 1} {
    set cells [file join $folder cells.v]
    if {[catch {exec tclsh trimloop/cell_models.tcl $cells 2>@1} message]} {
        error "fsm: cell models failed: $message"
    }
    set udp [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell verilog sg13g2_udp.v]
    set sources [list benches/fsm_tb.sv [lindex $argv 0] $cells $udp model/intvtc_model.sv]
    set options {-DNETLIST -s fsm_tb}
} else {
    error "usage: tclsh benches/fsm.tcl ?NETLIST?"
}

file delete $image $log
foreach source $sources {
    if {![file readable $source]} {
        error "fsm: $source is missing"
    }
}

if {[catch {exec iverilog -g2012 -Wall {*}$options -o $image {*}$sources 2>@1} message]} {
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
