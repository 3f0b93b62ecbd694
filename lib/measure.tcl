package provide intvtc::measure 1.0

namespace eval measure {
    namespace export read_table fit linearity strictly_increasing trim_shifts \
        null_input trim_search thermometer_code gain_error sine_fit spectrum polynomial_fit \
        log_figure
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

# Least-squares polynomial coefficients {c0 c1 ... c_degree} of y over x.
proc measure::polynomial_fit {xs ys degree} {
    set count [llength $xs]
    if {$count != [llength $ys]} {
        error "polynomial_fit: [llength $xs] x values against [llength $ys] y values"
    }
    if {[llength [lsort -unique -real $xs]] <= $degree} {
        error "polynomial_fit: $count points do not fix $degree + 1 coefficients"
    }
    set size [expr {$degree + 1}]
    set matrix [lrepeat $size [lrepeat $size 0.0]]
    set vector [lrepeat $size 0.0]
    foreach x $xs y $ys {
        set x [number $x polynomial_fit]
        set y [number $y polynomial_fit]
        for {set row 0} {$row < $size} {incr row} {
            lset vector $row [expr {[lindex $vector $row] + $y * $x ** $row}]
            for {set column 0} {$column < $size} {incr column} {
                lset matrix $row $column [expr {[lindex $matrix $row $column] + $x ** ($row + $column)}]
            }
        }
    }

    # elimination with partial pivoting
    for {set pivot 0} {$pivot < $size} {incr pivot} {
        set best $pivot
        for {set row $pivot} {$row < $size} {incr row} {
            if {abs([lindex $matrix $row $pivot]) > abs([lindex $matrix $best $pivot])} {
                set best $row
            }
        }
        if {abs([lindex $matrix $best $pivot]) < 1e-300} {
            error "polynomial_fit: the x values do not fix a degree $degree polynomial"
        }
        set swap [lindex $matrix $pivot]
        lset matrix $pivot [lindex $matrix $best]
        lset matrix $best $swap
        set swap [lindex $vector $pivot]
        lset vector $pivot [lindex $vector $best]
        lset vector $best $swap
        for {set row [expr {$pivot + 1}]} {$row < $size} {incr row} {
            set factor [expr {[lindex $matrix $row $pivot] / [lindex $matrix $pivot $pivot]}]
            for {set column $pivot} {$column < $size} {incr column} {
                lset matrix $row $column [expr {[lindex $matrix $row $column] - $factor * [lindex $matrix $pivot $column]}]
            }
            lset vector $row [expr {[lindex $vector $row] - $factor * [lindex $vector $pivot]}]
        }
    }
    set coefficients [lrepeat $size 0.0]
    for {set row [expr {$size - 1}]} {$row >= 0} {incr row -1} {
        set sum [lindex $vector $row]
        for {set column [expr {$row + 1}]} {$column < $size} {incr column} {
            set sum [expr {$sum - [lindex $matrix $row $column] * [lindex $coefficients $column]}]
        }
        lset coefficients $row [expr {$sum / [lindex $matrix $row $row]}]
    }
    return $coefficients
}

# model against transistors

# Absolute percentage by which the least-squares slope of the model's codes
# over the inputs differs from that of the transistor channel's codes.
proc measure::gain_error {inputs model_codes transistor_codes} {
    if {[llength $model_codes] != [llength $inputs] || [llength $transistor_codes] != [llength $inputs]} {
        error "gain_error: [llength $inputs] inputs, [llength $model_codes] model codes,\
            [llength $transistor_codes] transistor codes"
    }
    set model_slope [lindex [fit $inputs $model_codes] 0]
    set transistor_slope [lindex [fit $inputs $transistor_codes] 0]
    if {$transistor_slope == 0.0} {
        error "gain_error: the transistor codes have no slope"
    }
    return [dict create model_slope $model_slope transistor_slope $transistor_slope \
        error_pct [expr {100.0 * abs($model_slope / $transistor_slope - 1.0)}]]
}

# Three-parameter least-squares fit of a sine of $cycles whole cycles over the
# record, at that known frequency. SINAD is the fitted sine's power over the
# mean square of the residual.
proc measure::sine_fit {samples cycles} {
    set count [llength $samples]
    if {$count < 16} {
        error "sine_fit: $count samples, at least 16 are needed"
    }
    if {![string is integer -strict $cycles] || $cycles < 1 || 2 * $cycles >= $count} {
        error "sine_fit: $cycles cycles do not fit below Nyquist in $count samples"
    }
    set omega [expr {2.0 * acos(-1.0) * $cycles / $count}]

    # normal equations of sin, cos and a constant
    foreach name {ss sc s1 cc c1 ys yc y1} {
        set $name 0.0
    }
    set values {}
    set index 0
    foreach sample $samples {
        set y [number $sample sine_fit]
        lappend values $y
        set sine [expr {sin($omega * $index)}]
        set cosine [expr {cos($omega * $index)}]
        set ss [expr {$ss + $sine * $sine}]
        set sc [expr {$sc + $sine * $cosine}]
        set s1 [expr {$s1 + $sine}]
        set cc [expr {$cc + $cosine * $cosine}]
        set c1 [expr {$c1 + $cosine}]
        set ys [expr {$ys + $y * $sine}]
        set yc [expr {$yc + $y * $cosine}]
        set y1 [expr {$y1 + $y}]
        incr index
    }
    lassign [solve3 [list [list $ss $sc $s1] [list $sc $cc $c1] [list $s1 $c1 $count]] \
        [list $ys $yc $y1]] a b c

    set residual 0.0
    set index 0
    foreach y $values {
        set model [expr {$a * sin($omega * $index) + $b * cos($omega * $index) + $c}]
        set residual [expr {$residual + ($y - $model) ** 2}]
        incr index
    }
    set residual [expr {$residual / $count}]
    set amplitude [expr {hypot($a, $b)}]
    if {$residual == 0.0} {
        error "sine_fit: the record is an exact sine, so SINAD is not finite"
    }
    set sinad [expr {10.0 * log10($amplitude ** 2 / 2.0 / $residual)}]
    return [dict create amplitude $amplitude offset $c residual_rms [expr {sqrt($residual)}] \
        sinad_db $sinad enob_bits [expr {($sinad - 1.76) / 6.02}]]
}

proc measure::solve3 {matrix vector} {
    lassign $matrix row0 row1 row2
    set determinant [determinant3 $row0 $row1 $row2]
    if {abs($determinant) < 1e-12} {
        error "solve3: the equations are singular"
    }
    set result {}
    foreach column {0 1 2} {
        set rows {}
        foreach row [list $row0 $row1 $row2] value $vector {
            lappend rows [lreplace $row $column $column $value]
        }
        lappend result [expr {[determinant3 {*}$rows] / $determinant}]
    }
    return $result
}

proc measure::determinant3 {row0 row1 row2} {
    lassign $row0 a b c
    lassign $row1 d e f
    lassign $row2 g h i
    expr {$a * ($e * $i - $f * $h) - $b * ($d * $i - $f * $g) + $c * ($d * $h - $e * $g)}
}

# Power of each DFT bin from 0 to Nyquist of the record less its mean, in dB
# against the carrier bin $cycles. Levels are floored at $floor_db.
proc measure::spectrum {samples cycles {floor_db -200.0}} {
    set count [llength $samples]
    if {$count < 16 || ![string is integer -strict $cycles] || $cycles < 1 || 2 * $cycles >= $count} {
        error "spectrum: carrier bin $cycles does not fit below Nyquist in $count samples"
    }
    set mean 0.0
    foreach sample $samples {
        set mean [expr {$mean + [number $sample spectrum]}]
    }
    set mean [expr {$mean / $count}]
    set values [lmap sample $samples {expr {$sample - $mean}}]

    set step [expr {2.0 * acos(-1.0) / $count}]
    for {set index 0} {$index < $count} {incr index} {
        lappend cosines [expr {cos($step * $index)}]
        lappend sines [expr {sin($step * $index)}]
    }
    set powers {}
    for {set bin 0} {$bin <= $count / 2} {incr bin} {
        set real 0.0
        set imaginary 0.0
        set phase 0
        foreach value $values {
            set real [expr {$real + $value * [lindex $cosines $phase]}]
            set imaginary [expr {$imaginary - $value * [lindex $sines $phase]}]
            set phase [expr {($phase + $bin) % $count}]
        }
        lappend powers [expr {$real * $real + $imaginary * $imaginary}]
    }
    set carrier [lindex $powers $cycles]
    if {$carrier == 0.0} {
        error "spectrum: no power in the carrier bin $cycles"
    }
    set levels {}
    foreach power $powers {
        set level [expr {$power > 0.0 ? 10.0 * log10($power / $carrier) : $floor_db}]
        lappend levels [expr {max($level, $floor_db)}]
    }
    return $levels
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
