source [file join [file dirname [info script]] .. lib measure.tcl]

set sources [file normalize [file dirname [info script]]]
if {[info exists env(SIGNOFF_DIR)]} {
    set build [file join [file normalize $env(SIGNOFF_DIR)] orfs]
} else {
    set build [file join [file dirname $sources] build flow]
}
if {![info exists env(NUM_CORES)]} {
    set env(NUM_CORES) 2
}
set make [list make -C $env(FLOW_HOME) DESIGN_CONFIG=[file join $sources config.mk] WORK_HOME=$build]

proc read_text {path} {
    if {![file readable $path]} {
        error "flow: $path is missing"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# flow from the sources, in a fresh folder
file delete -force $build
file mkdir $build
set log [file join $build flow.log]
set begin [clock seconds]
if {[catch {exec {*}$make >& $log} message]} {
    error "flow: make failed ($message), see $log"
}
set handle [open $log a]
puts $handle "flow wall time [expr {[clock seconds] - $begin}] s"
close $handle

# the flow's own settings, for the report
set settings {}
foreach line [split [exec {*}$make -s print-RESULTS_DIR print-LOG_DIR print-SLOW_LIB_FILES print-FAST_LIB_FILES] \n] {
    if {[regexp {^(\w+): (.*)$} $line -> name value]} {
        dict set settings $name [string trim $value]
    }
}
foreach name {RESULTS_DIR LOG_DIR SLOW_LIB_FILES FAST_LIB_FILES} {
    if {![dict exists $settings $name] || [dict get $settings $name] eq ""} {
        error "flow: $name not read from the flow's settings"
    }
    set env($name) [dict get $settings $name]
}
set env(FLOW_RESULTS) $env(RESULTS_DIR)
set env(FLOW_SDC) [file join $sources trim_search.sdc]

# timing on the final design at both corners, with the derate
set report [file join $build report.log]
if {[catch {exec openroad -no_init -exit [file join $sources report.tcl] >& $report} message]} {
    error "flow: the timing report failed ($message), see $report"
}
set text [read_text $report]
if {[regexp -line {^\[?(ERROR|Error)} $text line]} {
    error "flow: $line in $report"
}
foreach name {setup_slack_slow_ns hold_slack_slow_ns setup_slack_fast_ns hold_slack_fast_ns} {
    set slack [measure::log_figure $text $name]
    if {abs($slack) > 1e6} {
        error "flow: $name of $slack, no path was timed"
    }
    puts [format "%s = %.4f" $name $slack]
}

set metrics [read_text [file join $env(LOG_DIR) 5_2_route.json]]
if {![regexp {"detailedroute__route__drc_errors"\s*:\s*(\d+)} $metrics -> violations]} {
    error "flow: no count of violations after detailed routing"
}
puts "route_violations = $violations"
