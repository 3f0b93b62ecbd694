package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [file dirname [file normalize [info script]]]] scripts plots.tcl]

proc near_all {values expected tolerance} {
    foreach value $values target $expected {
        if {abs($value - $target) > $tolerance} {
            return 0
        }
    }
    expr {[llength $values] == [llength $expected]}
}

proc make_run {name files} {
    set run [makeDirectory $name]
    dict for {path text} $files {
        file mkdir [file dirname [file join $run $path]]
        set handle [open [file join $run $path] w]
        puts -nonewline $handle $text
        close $handle
    }
    return $run
}

# residuals

# The pattern {2 -1 -2 -1 2} times 3 ps is orthogonal to the line, so the fit stays at
# 10 ps/mV and the residuals are that pattern over a full scale of 10 * 300 ps.
test residuals-known {residuals in percent of full scale, with their sign} -body {
    set xs {-150 -75 0 75 150}
    set ys [lmap x $xs bump {6 -3 -6 -3 6} {expr {10.0 * $x + 4.0 + $bump}}]
    near_all [dict get [plots::residuals $xs $ys 300.0] residuals_pct] {0.2 -0.1 -0.2 -0.1 0.2} 1e-9
} -result 1

test residuals-falling {a falling line keeps the residuals' sign} -body {
    set xs {-150 -75 0 75 150}
    set ys [lmap x $xs bump {6 -3 -6 -3 6} {expr {-10.0 * $x + $bump}}]
    near_all [dict get [plots::residuals $xs $ys 300.0] residuals_pct] {0.2 -0.1 -0.2 -0.1 0.2} 1e-9
} -result 1

test residuals-largest {the largest residual is the linearity figure, bump on either side} -body {
    set xs {-3 -2 -1 0 1 2 3}
    set found {}
    foreach pattern {{1 -2 1 0 0.5 -1 0.5} {0.5 -1 0.5 0 1 -2 1}} {
        set ys [lmap x $xs bump $pattern {expr {10.0 * $x + $bump}}]
        set fit [plots::residuals $xs $ys 6]
        set largest [tcl::mathfunc::max {*}[lmap value [dict get $fit residuals_pct] {expr {abs($value)}}]]
        lappend found [expr {abs($largest - [dict get $fit linearity_pct]) < 1e-9}] \
            [expr {abs($largest - 200.0 / 60.0) < 1e-9}]
    }
    set found
} -result {1 1 1 1}

# run folders

test transfer-missing {a corner without vtc.dat fails} -body {
    set run [make_run transfer_missing {
        vtc/tt_1p20V_27C/vtc.dat "-150 -1500\n0 0\n150 1500\n"
        vtc/ss_1p08V_110C/vtc.dat "-150 -1500\n0 0\n150 1500\n"
        vtc/ss_1p08V_m40C/vtc.dat "-150 -1500\n0 0\n150 1500\n"
    }]
    plots::read_transfer $run
} -returnCodes error -match glob -result {*ff_1p32V_m40C/vtc.dat: no such file}

test transfer-gain {each corner's gain in ps/mV} -body {
    set run [make_run transfer_gain {
        vtc/tt_1p20V_27C/vtc.dat "-150 -1500\n0 0\n150 1500\n"
        vtc/ss_1p08V_110C/vtc.dat "-150 -1650\n0 0\n150 1650\n"
        vtc/ss_1p08V_m40C/vtc.dat "-150 -1800\n0 0\n150 1800\n"
        vtc/ff_1p32V_m40C/vtc.dat "-150 -1350\n0 0\n150 1350\n"
    }]
    set data [plots::read_transfer $run]
    near_all [lmap corner $plots::corners {dict get $data $corner gain}] {10 11 12 9} 1e-9
} -result 1

test spectrum-known {bins in file order} -body {
    set run [make_run spectrum_known {
        model/tt_1p20V_27C/spectrum.dat "# frequency_mhz level_dbc\n0.1 -80\n10 0\n30 -50.5\n"
    }]
    plots::read_spectrum $run
} -result {{0.1 -80.0} {10.0 0.0} {30.0 -50.5}}

test spectrum-missing {no spectrum file fails} -body {
    plots::read_spectrum [makeDirectory spectrum_missing]
} -returnCodes error -match glob -result {*spectrum.dat: no such file}

test spectrum-garbled {a word in a bin fails} -body {
    set run [make_run spectrum_garbled {
        model/tt_1p20V_27C/spectrum.dat "# frequency_mhz level_dbc\n0.1 -80\n10 n/a\n"
    }]
    plots::read_spectrum $run
} -returnCodes error -match glob -result {*not a number*}

test spectrum-order {a frequency out of order fails} -body {
    set run [make_run spectrum_order {
        model/tt_1p20V_27C/spectrum.dat "# frequency_mhz level_dbc\n10 0\n0.1 -80\n30 -50\n"
    }]
    plots::read_spectrum $run
} -returnCodes error -match glob -result {*does not follow*}

test main-unknown {an unknown plot name fails} -body {
    plots::main [list [makeDirectory main_unknown] [makeDirectory main_output] spectrum]
} -returnCodes error -match glob -result {unknown plot 'spectrum'*}

cleanupTests
