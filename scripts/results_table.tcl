# Prints the README's results table, one line per row and corner, with a column for each view.
# The status is the extracted view's; where the schematic differs, it is named too.
#
#   tclsh scripts/results_table.tcl SCHEMATIC.csv EXTRACTED.csv
#
# Each file is the spec/values.csv that a `signoff sim ... --schematic` run or a `signoff run`
# left. Limits are read from the [[spec]] entries of signoff/intvtc.limits.toml and
# signoff/intvtc.toml. Mismatch samples of a row are given as the range over the samples.

package require csv

proc read_lines {path} {
    set handle [open $path r]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    return $lines
}

# row -> {min max stretch statistic}
proc read_limits {paths} {
    set limits [dict create]
    foreach path $paths {
        set name ""
        foreach line [read_lines $path] {
            set line [string trim $line]
            if {[string match {\[\[*} $line]} {
                set name ""
                set in_spec [expr {$line eq {[[spec]]}}]
                continue
            }
            if {![info exists in_spec] || !$in_spec} continue
            if {[regexp {^name\s*=\s*"([^"]+)"} $line -> value]} {
                set name $value
                dict set limits $name {min {} max {} stretch 0 statistic {}}
            } elseif {$name ne "" && [regexp {^(min|max)\s*=\s*(\S+)} $line -> key value]} {
                dict set limits $name $key $value
            } elseif {$name ne "" && [regexp {^stretch\s*=\s*true} $line]} {
                dict set limits $name stretch 1
            } elseif {$name ne "" && [regexp {^statistic\s*=\s*"([^"]+)"} $line -> value]} {
                dict set limits $name statistic $value
            }
        }
    }
    return $limits
}

# row -> where -> list of values; where is a corner, or "CORNER samples" for mismatch samples
proc read_values {path order_name} {
    upvar $order_name order
    set values [dict create]
    set lines [read_lines $path]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "$path: not a values.csv"
    }
    foreach line [lrange $lines 1 end] {
        set fields [csv::split $line]
        if {[llength $fields] != 5} {
            error "$path: unparsed line: $line"
        }
        lassign $fields row where value unit
        if {![string is double -strict $value]} {
            error "$path: not a number: $line"
        }
        if {[regexp {^(\S+) sample \d+$} $where -> corner]} {
            set where "$corner samples"
        } elseif {[regexp {^(\S+), (\S+) of (\d+) samples$} $where -> corner statistic count]} {
            set where "$corner $statistic of $count samples"
        }
        if {$row ni $order} {
            lappend order $row
        }
        dict lappend values $row $where $value
        dict set ::units $row $unit
    }
    return $values
}

proc limit_text {limit} {
    set parts {}
    if {[dict get $limit min] ne ""} { lappend parts "at least [dict get $limit min]" }
    if {[dict get $limit max] ne ""} { lappend parts "at most [dict get $limit max]" }
    set text [join $parts ", "]
    if {[dict get $limit statistic] ne ""} { set text "[dict get $limit statistic] $text" }
    if {[dict get $limit stretch]} { set text "$text (stretch)" }
    return $text
}

proc number {value} {
    return [format %.4g $value]
}

# the figure of one view at one place: a value, or the range over the samples
proc cell {values row where} {
    if {![dict exists $values $row]} { return "" }
    set found {}
    foreach {place value} [dict get $values $row] {
        if {$place eq $where} { lappend found $value }
    }
    if {[llength $found] == 0} { return "" }
    if {[llength $found] == 1} { return [number [lindex $found 0]] }
    set sorted [lsort -real $found]
    return "[number [lindex $sorted 0]] to [number [lindex $sorted end]] ([llength $found])"
}

proc within {limit value} {
    set min [dict get $limit min]
    set max [dict get $limit max]
    if {$min ne "" && $value < $min} { return 0 }
    if {$max ne "" && $value > $max} { return 0 }
    return 1
}

# a met figure within 3% of a bound, which the table names; figures without a unit (codes and
# yes/no rows) are counted in whole steps and left out
proc near {limit values row where} {
    if {[dict get $::units $row] eq "" || ![dict exists $values $row]} { return 0 }
    foreach {place value} [dict get $values $row] {
        if {$place ne $where} continue
        foreach key {min max} {
            set bound [dict get $limit $key]
            if {$bound ne "" && $bound != 0 && abs($value - $bound) < 0.03 * abs($bound)} { return 1 }
        }
    }
    return 0
}

# met or missed in one view, over every value at that place
proc status {limit values row where} {
    if {![dict exists $values $row]} { return "not run" }
    set seen 0
    foreach {place value} [dict get $values $row] {
        if {$place ne $where} continue
        incr seen
        if {![within $limit $value]} { return "missed" }
    }
    if {!$seen} { return "not run" }
    return "met"
}

lassign $argv schematic_path extracted_path
if {$extracted_path eq ""} {
    puts stderr "usage: tclsh scripts/results_table.tcl SCHEMATIC.csv EXTRACTED.csv"
    exit 2
}
set root [file join [file dirname [info script]] ..]
set limits [read_limits [list [file join $root signoff intvtc.limits.toml] [file join $root signoff intvtc.toml]]]
set pending {}
foreach line [read_lines [file join $root signoff pending]] {
    if {[regexp {^intvtc:spec:(\S+)} $line -> row]} { lappend pending $row }
}
set order {}
set schematic [read_values $schematic_path order]
set extracted [read_values $extracted_path order]

puts "| row | limit | unit | where | schematic | extracted | status (extracted) |"
puts "|---|---|---|---|---|---|---|"
foreach row $order {
    if {![dict exists $limits $row]} {
        error "row $row: no limit in the configuration"
    }
    set limit [dict get $limits $row]
    set places {}
    foreach source [list $schematic $extracted] {
        if {[dict exists $source $row]} {
            foreach {place value} [dict get $source $row] {
                if {$place ni $places} { lappend places $place }
            }
        }
    }
    foreach where $places {
        set verdict [status $limit $extracted $row $where]
        set on_schematic [status $limit $schematic $row $where]
        if {$verdict eq "met" && [near $limit $extracted $row $where]} {
            set verdict "met, within 3% of the limit"
        } elseif {$verdict eq "missed" && [dict get $limit stretch]} {
            set verdict "missed (stretch, gates nothing)"
        } elseif {$verdict eq "missed" && $row in $pending} {
            set verdict "missed, on signoff/pending"
        }
        if {$on_schematic ne [lindex [split $verdict ,] 0] && $on_schematic ne "not run"} {
            set verdict "$verdict; $on_schematic on the schematic"
        }
        puts [format "| %s | %s | %s | %s | %s | %s | %s |" $row [limit_text $limit] [dict get $::units $row] \
            $where [cell $schematic $row $where] [cell $extracted $row $where] \
            $verdict]
    }
}
