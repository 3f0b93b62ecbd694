package provide intvtc::measure 1.0

namespace eval measure {
    namespace export read_table fit linearity strictly_increasing trim_shifts \
        null_input trim_search thermometer_code log_figure
}

# table input

proc measure::number {value what} {
    if {![string is double -strict $value] || [string match -nocase *nan* $value]
        || [string match -nocase *inf* $value]} {
        error "$what: '$value' is not a number"
    }
    return [expr {double($value)}]
}

# Rows of a whitespace-separated file, each of exactly $columns numbers.
proc measure::read_table {path columns} {
    if {![file readable $path]} {
        error "$path: no such file"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle

    set rows {}
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != $columns} {
            error "$path:$line_number: [llength $words] columns, $columns expected"
        }
        set row {}
        foreach word $words {
            lappend row [number $word "$path:$line_number"]
        }
        lappend rows $row
    }
    if {[llength $rows] == 0} {
        error "$path: no rows"
    }
    return $rows
}

proc measure::column {rows index} {
    set values {}
    foreach row $rows {
        lappend values [lindex $row $index]
    }
    return $values
}

# least-squares line

proc measure::fit {xs ys} {
    set count [llength $xs]
    if {$count != [llength $ys]} {
        error "fit: [llength $xs] x values against [llength $ys] y values"
    }
    if {$count < 2} {
        error "fit: at least two points are needed"
    }
    set sum_x 0.0
    set sum_y 0.0
    foreach x $xs y $ys {
        set sum_x [expr {$sum_x + [number $x fit]}]
        set sum_y [expr {$sum_y + [number $y fit]}]
    }
    set mean_x [expr {$sum_x / $count}]
    set mean_y [expr {$sum_y / $count}]
    set sxx 0.0
    set sxy 0.0
    foreach x $xs y $ys {
        set sxx [expr {$sxx + ($x - $mean_x) ** 2}]
        set sxy [expr {$sxy + ($x - $mean_x) * ($y - $mean_y)}]
    }
    if {$sxx == 0.0} {
        error "fit: every x value is the same"
    }
    set slope [expr {$sxy / $sxx}]
    return [list $slope [expr {$mean_y - $slope * $mean_x}]]
}

# Largest residual from the least-squares line, in percent of the fitted
# span over the input range $span (full scale is the slope times the span).
proc measure::linearity {xs ys span} {
    lassign [fit $xs $ys] slope intercept
    set full_scale [expr {abs($slope) * $span}]
    if {$full_scale == 0.0} {
        error "linearity: the transfer has no slope"
    }
    set worst 0.0
    foreach x $xs y $ys {
        set residual [expr {abs($y - ($slope * $x + $intercept))}]
        if {$residual > $worst} {
            set worst $residual
        }
    }
    return [dict create slope $slope intercept $intercept \
        linearity_pct [expr {100.0 * $worst / $full_scale}]]
}

proc measure::strictly_increasing {values} {
    if {[llength $values] < 2} {
        error "strictly_increasing: at least two values are needed"
    }
    set previous [number [lindex $values 0] strictly_increasing]
    foreach value [lrange $values 1 end] {
        set value [number $value strictly_increasing]
        if {$value <= $previous} {
            return 0
        }
        set previous $value
    }
    return 1
}

# trim shifts
#
# Rows are {code vin_mv dt_ps}. Rows at vin 0 give the time shift of each
# code; the rows of code 16 at several inputs give the gain that turns it into
# an input-referred shift. The reference is the mean of codes 15 and 16.
proc measure::trim_shifts {rows} {
    set gain_x {}
    set gain_y {}
    foreach row $rows {
        lassign $row code vin dt
        if {$code != int($code) || $code < 0 || $code > 31} {
            error "trim_shifts: code $code is out of range"
        }
        set code [expr {int($code)}]
        if {$vin == 0.0} {
            if {[info exists at_zero($code)]} {
                error "trim_shifts: code $code is given twice at zero input"
            }
            set at_zero($code) $dt
        }
        if {$code == 16} {
            lappend gain_x $vin
            lappend gain_y $dt
        }
    }
    for {set code 0} {$code < 32} {incr code} {
        if {![info exists at_zero($code)]} {
            error "trim_shifts: code $code is missing at zero input"
        }
    }
    lassign [fit $gain_x $gain_y] gain
    if {$gain <= 0.0} {
        error "trim_shifts: the gain $gain ps/mV is not positive"
    }

    set middle [expr {($at_zero(15) + $at_zero(16)) / 2.0}]
    set shifts {}
    for {set code 0} {$code < 32} {incr code} {
        lappend shifts [expr {($at_zero($code) - $middle) / $gain}]
    }
    set steps {}
    foreach lower [lrange $shifts 0 end-1] upper [lrange $shifts 1 end] {
        lappend steps [expr {$upper - $lower}]
    }
    set largest [tcl::mathfunc::max {*}[lmap step $steps {expr {abs($step)}}]]

    # compression: mean step of codes 0 to 8 against codes 23 to 31, since one step
    # alone carries the simulator's timing noise
    set bottom [expr {([lindex $shifts 8] - [lindex $shifts 0]) / 8.0}]
    set top [expr {([lindex $shifts 31] - [lindex $shifts 23]) / 8.0}]
    set spread [expr {200.0 * abs($top - $bottom) / abs($top + $bottom)}]

    return [dict create gain_ps_per_mv $gain shifts $shifts \
        low_mv [lindex $shifts 0] high_mv [lindex $shifts end] \
        step_mv $largest monotonic [strictly_increasing $shifts] \
        step_spread_pct $spread]
}

# Input at which dt crosses zero, from the least-squares line through
# points {vin_mv dt_ps}.
proc measure::null_input {points} {
    lassign [fit [column $points 0] [column $points 1]] slope intercept
    if {$slope <= 0.0} {
        error "null_input: the slope $slope ps/mV is not positive"
    }
    return [expr {-$intercept / $slope}]
}

# Binary search of the 5-bit trim code from the top. The command prefix
# $n_first is called with a code and answers 1 when core N fires first (or
# both together). The search returns the smallest such code, or 31.
proc measure::trim_search {n_first} {
    set code 31
    foreach bit {16 8 4 2 1} {
        set trial [expr {$code - $bit}]
        set answer [{*}$n_first $trial]
        if {$answer ni {0 1}} {
            error "trim_search: answer '$answer' at code $trial is not 0 or 1"
        }
        if {$answer} {
            set code $trial
        }
    }
    return $code
}

# Count of code levels above half the supply. Every level must be a number.
proc measure::thermometer_code {levels vdd} {
    set threshold [expr {[number $vdd thermometer_code] / 2.0}]
    set count 0
    foreach level $levels {
        if {[number $level thermometer_code] > $threshold} {
            incr count
        }
    }
    return $count
}

# The number printed once as "$name = NUMBER" on a line of its own in $text.
proc measure::log_figure {text name} {
    set pattern "^\\s*[string map {. \\.} $name]\\s*=\\s*(\\S+)\\s*\$"
    set values [regexp -all -inline -line -- $pattern $text]
    if {[llength $values] == 0} {
        error "log_figure: $name is not printed"
    }
    if {[llength $values] > 2} {
        error "log_figure: $name is printed [expr {[llength $values] / 2}] times"
    }
    return [number [lindex $values 1] $name]
}
