package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [file dirname [file normalize [info script]]]] lib measure.tcl]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

proc write_case {name text} {
    makeFile $text $name
}

# least-squares line

test fit-known {slope and intercept of an exact line} -body {
    lassign [measure::fit {-2 -1 0 1 2} {-17 -7 3 13 23}] slope intercept
    list [near $slope 10.0 1e-12] [near $intercept 3.0 1e-12]
} -result {1 1}

test fit-negative {a falling line keeps its sign} -body {
    lindex [measure::fit {0 1 2} {4 2 0}] 0
} -result -2.0

test fit-short {one point is not a line} -body {
    measure::fit {1} {2}
} -returnCodes error -match glob -result {*two points*}

test fit-flat-x {equal x values fail} -body {
    measure::fit {1 1 1} {1 2 3}
} -returnCodes error -match glob -result {*same*}

test fit-garbled {a word among the values fails} -body {
    measure::fit {0 1 2} {0 oops 2}
} -returnCodes error -match glob -result {*not a number*}

# linearity

# The residual pattern {+a -2a +a} is orthogonal to the line, so the fit stays
# at slope 10 and the worst residual is 2a over a full scale of 10 * 2.
test linearity-known {worst residual in percent of the fitted span} -body {
    set result [measure::linearity {-1 0 1} {-9.9 -0.2 10.1} 2]
    list [near [dict get $result slope] 10.0 1e-9] \
        [near [dict get $result linearity_pct] 1.0 1e-9]
} -result {1 1}

test linearity-span {full scale follows the span, not the point count} -body {
    set result [measure::linearity {-1 0 1} {-9.9 -0.2 10.1} 4]
    near [dict get $result linearity_pct] 0.5 1e-9
} -result 1

test linearity-negative-slope {a falling transfer is judged on its size} -body {
    set result [measure::linearity {-1 0 1} {10.1 -0.2 -9.9} 2]
    near [dict get $result linearity_pct] 1.0 1e-9
} -result 1

# Both patterns are orthogonal to the line, so the slope stays 10 and the
# worst residual (2 against 1) is found on either side.
test linearity-worst-either-side {the worst of two unequal bumps, both orders} -body {
    set xs {-3 -2 -1 0 1 2 3}
    set found {}
    foreach pattern {{1 -2 1 0 0.5 -1 0.5} {0.5 -1 0.5 0 1 -2 1}} {
        set ys [lmap x $xs residual $pattern {expr {10.0 * $x + $residual}}]
        lappend found [near [dict get [measure::linearity $xs $ys 6] linearity_pct] [expr {200.0 / 60.0}] 1e-9]
    }
    set found
} -result {1 1}

test linearity-flat {no slope fails} -body {
    measure::linearity {0 1 2} {5 5 5} 2
} -returnCodes error -match glob -result {*no slope*}

# staircase

test increasing-yes {strictly rising codes} -body {
    measure::strictly_increasing {4 9 15 22}
} -result 1

test increasing-repeat {a repeated code is not rising} -body {
    measure::strictly_increasing {4 9 9 22}
} -result 0

test increasing-dip-early {a dip at the start} -body {
    measure::strictly_increasing {9 4 15 22}
} -result 0

test increasing-dip-late {a dip at the end} -body {
    measure::strictly_increasing {4 9 22 15}
} -result 0

test increasing-falling {a falling staircase} -body {
    measure::strictly_increasing {22 15 9 4}
} -result 0

test increasing-garbled {a missing reading fails} -body {
    measure::strictly_increasing {4 {} 15}
} -returnCodes error -match glob -result {*not a number*}

test code-count {levels above half the supply} -body {
    measure::thermometer_code {1.19 1.2 0.61 0.59 0.0} 1.2
} -result 3

test code-garbled {an unread level fails} -body {
    measure::thermometer_code {1.2 x 0.0} 1.2
} -returnCodes error -match glob -result {*not a number*}

# trim shifts

# Steps of lsb, except one of twice that at $wide_step_at; a nonzero $taper
# makes each step $taper of an lsb larger than the one below it.
proc trim_rows {gain lsb offset {wide_step_at -1} {taper 0.0}} {
    set rows {}
    set shift [expr {-15.5 * $lsb}]
    for {set code 0} {$code < 32} {incr code} {
        if {$code > 0} {
            set step [expr {$lsb * (1.0 + $taper * ($code - 16))}]
            set shift [expr {$shift + ($code == $wide_step_at ? 2.0 * $lsb : $step)}]
        }
        lappend rows [list $code 0 [expr {$offset + $gain * $shift}]]
        set shift_of($code) $shift
    }
    foreach vin {-30 30} {
        lappend rows [list 16 $vin [expr {$offset + $gain * ($shift_of(16) + $vin)}]]
    }
    return $rows
}

test trim-known {uniform steps give the ideal span} -body {
    set result [measure::trim_shifts [trim_rows 10.0 2.83 -40.0]]
    list [near [dict get $result low_mv] -43.865 1e-9] \
        [near [dict get $result high_mv] 43.865 1e-9] \
        [near [dict get $result step_mv] 2.83 1e-9] \
        [dict get $result monotonic] \
        [near [dict get $result gain_ps_per_mv] 10.0 1e-9]
} -result {1 1 1 1 1}

test trim-gain-scale {the shift is input-referred, so the gain divides out} -body {
    set result [measure::trim_shifts [trim_rows 5.0 2.83 0.0]]
    near [dict get $result high_mv] 43.865 1e-9
} -result 1

test trim-wide-step-low {a wide step near code 0 is the worst} -body {
    set result [measure::trim_shifts [trim_rows 10.0 2.0 0.0 2]]
    near [dict get $result step_mv] 4.0 1e-9
} -result 1

test trim-wide-step-high {a wide step near code 31 is the worst} -body {
    set result [measure::trim_shifts [trim_rows 10.0 2.0 0.0 30]]
    near [dict get $result step_mv] 4.0 1e-9
} -result 1

test trim-spread-uniform {uniform steps have no spread} -body {
    near [dict get [measure::trim_shifts [trim_rows 10.0 2.83 -40.0]] step_spread_pct] 0.0 1e-9
} -result 1

# A taper of 0.001 an lsb a code: the means of codes 0 to 8 and 23 to 31 are
# 0.9885 and 1.0115 lsb, 2.3% apart, whichever end is the larger.
test trim-spread-both-orders {growing and shrinking steps give the same spread} -body {
    lmap taper {0.001 -0.001} {
        near [dict get [measure::trim_shifts [trim_rows 10.0 2.83 0.0 -1 $taper]] step_spread_pct] 2.3 1e-9
    }
} -result {1 1}

test trim-spread-one-wide-step {one wide step inside the eight is averaged over them} -body {
    near [dict get [measure::trim_shifts [trim_rows 10.0 2.0 0.0 30]] step_spread_pct] [expr {200.0 * 1.0 / 17.0}] 1e-9
} -result 1

test trim-reversed {a reversed array is caught as not monotonic} -body {
    set rows [lmap row [trim_rows 10.0 2.83 0.0] {
        lassign $row code vin dt
        expr {$vin == 0 ? [list [expr {31 - $code}] 0 $dt] : $row}
    }]
    set result [measure::trim_shifts $rows]
    list [dict get $result monotonic] [expr {[dict get $result low_mv] > 0}]
} -result {0 1}

test trim-missing-code {a missing code fails} -body {
    measure::trim_shifts [lrange [trim_rows 10.0 2.83 0.0] 1 end]
} -returnCodes error -match glob -result {*code 0 is missing*}

test trim-no-gain {without the gain points there is no input-referred shift} -body {
    measure::trim_shifts [lrange [trim_rows 10.0 2.83 0.0] 0 31]
} -returnCodes error -match glob -result {*two points*}

# offset

test null-known {null input from two points} -body {
    near [measure::null_input {{-5 -30} {5 70}}] -2.0 1e-12
} -result 1

test null-sign {a positive null input} -body {
    near [measure::null_input {{-5 -70} {5 30}}] 2.0 1e-12
} -result 1

test null-reversed-slope {a falling transfer fails} -body {
    measure::null_input {{-5 30} {5 -70}}
} -returnCodes error -match glob -result {*not positive*}

# trim search

proc threshold_decision {threshold code} {
    expr {$code >= $threshold}
}

test search-every-threshold {smallest code with core N first} -body {
    set wrong {}
    for {set threshold 0} {$threshold <= 31} {incr threshold} {
        set code [measure::trim_search [list threshold_decision $threshold]]
        if {$code != $threshold} {
            lappend wrong $threshold:$code
        }
    }
    set wrong
} -result {}

# Core N 0.1 step early: in short mode it leads from code 15 on. The result
# must be that lowest code with first = 0, never 14, the highest with first = 1.
test search-flip-14-15 {the lowest code with core N first, not the one below} -body {
    measure::trim_search [list apply {{code} {expr {$code - 14.9 > 0}}}]
} -result 15

test search-flip-30-31 {a flip at the top of the span} -body {
    measure::trim_search [list apply {{code} {expr {$code - 30.9 > 0}}}]
} -result 31

test search-beyond-top {never core N first ends at code 31} -body {
    measure::trim_search [list threshold_decision 40]
} -result 31

test search-garbled {an answer that is not a bit fails} -body {
    measure::trim_search [list apply {{code} {return maybe}}]
} -returnCodes error -match glob -result {*not 0 or 1*}

# polynomial

test polynomial-cubic {an exact cubic over the vtc inputs is recovered} -body {
    set xs {-150 -125 -100 -75 -50 -25 0 25 50 75 100 125 150}
    set ys [lmap x $xs {expr {-25.6 + 10.2 * $x + 2e-4 * $x ** 2 - 3e-7 * $x ** 3}}]
    lassign [measure::polynomial_fit $xs $ys 3] c0 c1 c2 c3
    list [near $c0 -25.6 1e-6] [near $c1 10.2 1e-9] [near $c2 2e-4 1e-12] [near $c3 -3e-7 1e-14]
} -result {1 1 1 1}

test polynomial-line {a line fitted as a cubic keeps no bend} -body {
    lassign [measure::polynomial_fit {0 1 2 3 4} {1 3 5 7 9} 3] c0 c1 c2 c3
    list [near $c0 1.0 1e-9] [near $c1 2.0 1e-9] [near $c2 0.0 1e-9] [near $c3 0.0 1e-9]
} -result {1 1 1 1}

test polynomial-few {three points do not fix a cubic} -body {
    measure::polynomial_fit {0 1 2} {0 1 8} 3
} -returnCodes error -match glob -result {*do not fix*}

test polynomial-repeated {repeated x values do not fix a cubic} -body {
    measure::polynomial_fit {1 1 1 2 2} {0 1 2 3 4} 3
} -returnCodes error -match glob -result {*do not fix*}

test polynomial-garbled {a word among the values fails} -body {
    measure::polynomial_fit {0 1 2 3 4} {0 1 x 3 4} 3
} -returnCodes error -match glob -result {*not a number*}

# model against transistors

test gain-error-high {a model 10% steep reads 10%} -body {
    set inputs {-140 -50 40 140}
    set transistor [lmap x $inputs {expr {24 + 0.13 * $x}}]
    set model [lmap x $inputs {expr {24 + 0.143 * $x}}]
    near [dict get [measure::gain_error $inputs $model $transistor] error_pct] 10.0 1e-9
} -result 1

test gain-error-low {a model 10% shallow also reads 10%} -body {
    set inputs {-140 -50 40 140}
    set transistor [lmap x $inputs {expr {24 + 0.13 * $x}}]
    set model [lmap x $inputs {expr {24 + 0.117 * $x}}]
    near [dict get [measure::gain_error $inputs $model $transistor] error_pct] 10.0 1e-9
} -result 1

test gain-error-offset {an offset between the two is no gain error} -body {
    set inputs {-140 0 140}
    dict get [measure::gain_error $inputs {5 24 43} {7 26 45}] error_pct
} -result 0.0

test gain-error-length {a missing code fails} -body {
    measure::gain_error {-140 0 140} {5 24} {5 24 43}
} -returnCodes error -match glob -result {*3 inputs, 2 model codes*}

test gain-error-flat {a transistor channel with no slope fails} -body {
    measure::gain_error {-140 0 140} {5 24 43} {24 24 24}
} -returnCodes error -match glob -result {*no slope*}

# sine fit

proc quantized_sine {count cycles bits} {
    set levels [expr {2 ** $bits}]
    set half [expr {($levels - 1) / 2.0}]
    set samples {}
    for {set k 0} {$k < $count} {incr k} {
        set value [expr {$half + $half * sin(2.0 * acos(-1.0) * $cycles * $k / $count + 0.3)}]
        lappend samples [expr {min($levels - 1, int($value + 0.5))}]
    }
    return $samples
}

test sine-six-bits {a full-scale 6-bit quantized sine gives about 6 bits} -body {
    set enob [dict get [measure::sine_fit [quantized_sine 1024 103 6] 103] enob_bits]
    expr {$enob > 5.85 && $enob < 6.05}
} -result 1

test sine-three-bits {halving the levels three times takes three bits} -body {
    set enob [dict get [measure::sine_fit [quantized_sine 1024 103 3] 103] enob_bits]
    expr {$enob > 2.8 && $enob < 3.1}
} -result 1

# Amplitude 20 and a residual of rms 0.5 give SINAD 10 log10(200 / 0.25).
test sine-known-noise {a pure sine with known added noise} -body {
    set samples {}
    for {set k 0} {$k < 1024} {incr k} {
        set noise [expr {$k % 2 ? 0.5 : -0.5}]
        lappend samples [expr {24 + 20.0 * sin(2.0 * acos(-1.0) * 7 * $k / 1024 - 1.1) + $noise}]
    }
    set result [measure::sine_fit $samples 7]
    list [near [dict get $result amplitude] 20.0 1e-6] [near [dict get $result offset] 24.0 1e-6] \
        [near [dict get $result sinad_db] [expr {10.0 * log10(800.0)}] 1e-3] \
        [near [dict get $result enob_bits] [expr {(10.0 * log10(800.0) - 1.76) / 6.02}] 1e-3]
} -result {1 1 1 1}

test sine-short {too short a record fails} -body {
    measure::sine_fit {1 2 3 4 5 6 7 8} 1
} -returnCodes error -match glob -result {*at least 16*}

test sine-above-nyquist {more cycles than the record holds below Nyquist fails} -body {
    measure::sine_fit [quantized_sine 64 7 6] 32
} -returnCodes error -match glob -result {*Nyquist*}

test sine-garbled {a word among the codes fails} -body {
    measure::sine_fit [lreplace [quantized_sine 64 7 6] 5 5 x] 7
} -returnCodes error -match glob -result {*not a number*}

# spectrum

test spectrum-carrier {the carrier reads 0 dBc and a tone at a tenth of it -20 dBc} -body {
    set samples {}
    for {set k 0} {$k < 64} {incr k} {
        lappend samples [expr {3 + sin(2.0 * acos(-1.0) * 7 * $k / 64) + 0.1 * cos(2.0 * acos(-1.0) * 21 * $k / 64)}]
    }
    set levels [measure::spectrum $samples 7]
    list [llength $levels] [near [lindex $levels 7] 0.0 1e-9] [near [lindex $levels 21] -20.0 1e-6] \
        [expr {[lindex $levels 0] <= -150}] [expr {[lindex $levels 5] <= -150}]
} -result {33 1 1 1 1}

test spectrum-no-carrier {a record without its carrier fails} -body {
    measure::spectrum [lrepeat 64 5] 7
} -returnCodes error -match glob -result {*no power*}

# table files

test table-read {rows of numbers} -body {
    measure::read_table [write_case good.dat "# vin dt\n-150 -1500.5\n0 2.0\n150 1503e0\n"] 2
} -result {{-150.0 -1500.5} {0.0 2.0} {150.0 1503.0}}

test table-missing {a missing file fails} -body {
    measure::read_table [file join [temporaryDirectory] none.dat] 2
} -returnCodes error -match glob -result {*no such file*}

test table-columns {a short row fails} -body {
    measure::read_table [write_case short.dat "-150 -1500\n0\n"] 2
} -returnCodes error -match glob -result {*:2: 1 columns*}

test table-garbled {a failed measure's text fails} -body {
    measure::read_table [write_case nan.dat "-150 -1500\n0 nan\n"] 2
} -returnCodes error -match glob -result {*not a number*}

test table-empty {an empty file fails} -body {
    measure::read_table [write_case empty.dat "\n"] 2
} -returnCodes error -match glob -result {*no rows*}

# figures in a log

test log-figure-known {the number after the name} -body {
    measure::log_figure "offset_mv 1.0 code 3\nfailures = 2\nreset_unknowns = 0\n" failures
} -result 2.0

test log-figure-longer-name {a longer name that ends alike is not read} -body {
    measure::log_figure "old_failures = 7\nfailures = 0\n" failures
} -result 0.0

test log-figure-negative {a negative slack keeps its sign} -body {
    measure::log_figure "setup_slack_ns = -0.125\n" setup_slack_ns
} -result -0.125

test log-figure-missing {a figure that is not printed fails} -body {
    measure::log_figure "failures = 0\n" reset_unknowns
} -returnCodes error -match glob -result {*not printed*}

test log-figure-twice {a figure printed twice fails} -body {
    measure::log_figure "failures = 0\nfailures = 3\n" failures
} -returnCodes error -match glob -result {*2 times*}

test log-figure-garbled {a figure that is not a number fails} -body {
    measure::log_figure "failures = x\n" failures
} -returnCodes error -match glob -result {*not a number*}

cleanupTests
