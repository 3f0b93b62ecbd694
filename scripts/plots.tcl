# Writes doc/transfer.png, doc/transfer_residual.png, doc/trim_shifts.png and doc/model_spectrum.png,
# the datasheet's plots, from the data files of a spec run folder (make plots).
#
#   tclsh scripts/plots.tcl RUN OUTPUT_DIR ?transfer? ?trim_shifts? ?model_spectrum?
#
# Every input is read before anything is drawn, so a missing or garbled file fails and leaves the
# old plots in place.

source [file join [file dirname [file normalize [info script]]] .. lib measure.tcl]

namespace eval plots {
    variable corners {tt_1p20V_27C ss_1p08V_110C ss_1p08V_m40C ff_1p32V_m40C}
    variable colours {#1f4e99 #c0392b #2e8b57 #b8860b}
    variable terminal {set terminal png notruecolor size 800,500 font "DejaVuSans,10" linewidth 1.5 noenhanced}
    variable names {transfer trim_shifts model_spectrum}
}

# Residuals from the least-squares line in percent of full scale, where full scale is the
# slope times $span, as measure::linearity takes it.
proc plots::residuals {xs ys span} {
    set fit [measure::linearity $xs $ys $span]
    set slope [dict get $fit slope]
    set intercept [dict get $fit intercept]
    set full_scale [expr {abs($slope) * $span}]
    set residuals {}
    foreach x $xs y $ys {
        lappend residuals [expr {100.0 * ($y - ($slope * $x + $intercept)) / $full_scale}]
    }
    dict set fit residuals_pct $residuals
    return $fit
}

# corner -> {inputs_mv dt_ps residuals_pct gain linearity_pct}
proc plots::read_transfer {run} {
    variable corners
    set data [dict create]
    foreach corner $corners {
        set rows [measure::read_table [file join $run vtc $corner vtc.dat] 2]
        set xs [measure::column $rows 0]
        set ys [measure::column $rows 1]
        set fit [residuals $xs $ys 300.0]
        dict set data $corner [dict create inputs_mv $xs dt_ps $ys \
            residuals_pct [dict get $fit residuals_pct] gain [dict get $fit slope] \
            linearity_pct [dict get $fit linearity_pct]]
    }
    return $data
}

# corner -> {shifts_mv low_mv high_mv}
proc plots::read_trim {run} {
    variable corners
    set data [dict create]
    foreach corner $corners {
        set result [measure::trim_shifts [measure::read_table [file join $run trim $corner trim.dat] 3]]
        dict set data $corner [dict filter $result key shifts low_mv high_mv]
    }
    return $data
}

proc plots::read_spectrum {run} {
    set rows [measure::read_table [file join $run model tt_1p20V_27C spectrum.dat] 2]
    if {[llength $rows] < 2} {
        error "spectrum.dat: [llength $rows] bins"
    }
    set previous -1.0
    foreach row $rows {
        set frequency [lindex $row 0]
        if {$frequency <= $previous} {
            error "spectrum.dat: frequency $frequency MHz does not follow $previous MHz"
        }
        set previous $frequency
    }
    return $rows
}

# gnuplot text

proc plots::datablock {name rows} {
    set text "\$$name << EOD\n"
    foreach row $rows {
        append text [join $row " "] \n
    }
    append text "EOD\n"
    return $text
}

proc plots::header {path title xlabel ylabel} {
    variable terminal
    return [join [list $terminal \
        "set output '$path'" \
        "set title \"$title\"" \
        "set xlabel \"$xlabel\"" \
        "set ylabel \"$ylabel\"" \
        "set grid lt 1 lc rgb '#d8d8d8'" \
        "set border lw 1" \
        ""] \n]
}

proc plots::draw {script} {
    if {[auto_execok gnuplot] eq ""} {
        error "gnuplot is not installed"
    }
    exec gnuplot << $script
}

# plots

proc plots::draw_transfer {data directory} {
    variable colours

    set transfer ""
    set lines {}
    set residual_lines {}
    set index 0
    dict for {corner values} $data {
        set points {}
        foreach x [dict get $values inputs_mv] y [dict get $values dt_ps] \
            residual_pct [dict get $values residuals_pct] {
            lappend points [list $x [expr {$y / 1000.0}] $residual_pct]
        }
        append transfer [datablock corner$index $points]
        set colour [lindex $colours $index]
        lappend lines [format {$corner%d using 1:2 with linespoints lw 1.5 pt 7 ps 0.7 lc rgb '%s' title '%s, %.2f ps/mV'} \
            $index $colour $corner [dict get $values gain]]
        lappend residual_lines [format {$corner%d using 1:3 with linespoints lw 1.5 pt 7 ps 0.7 lc rgb '%s' title '%s, largest %.3f %%'} \
            $index $colour $corner [dict get $values linearity_pct]]
        incr index
    }
    set residual $transfer

    append transfer [header [file join $directory transfer.png] "Core transfer" \
        "input vinp - vinn (mV)" "time difference tP - tN (ns)"]
    append transfer "set key top left Left reverse\nset xtics 50\n"
    append transfer "plot [join $lines {, }]\n"
    draw $transfer

    append residual [header [file join $directory transfer_residual.png] \
        "Residual from each corner's least-squares line" \
        "input vinp - vinn (mV)" "residual (% of full scale)"]
    append residual "set key top left Left reverse\nset xtics 50\nset xzeroaxis lt -1\n"
    append residual "plot [join $residual_lines {, }]\n"
    draw $residual
}

proc plots::draw_trim {data directory} {
    variable colours

    set script ""
    set lines {}
    set index 0
    dict for {corner values} $data {
        set points {}
        set code 0
        foreach shift [dict get $values shifts] {
            lappend points [list $code $shift]
            incr code
        }
        append script [datablock corner$index $points]
        lappend lines [format {$corner%d using 1:2 with linespoints lw 1.5 pt 7 ps 0.6 lc rgb '%s' title '%s, %.1f to %.1f mV'} \
            $index [lindex $colours $index] $corner [dict get $values low_mv] [dict get $values high_mv]]
        incr index
    }

    append script [header [file join $directory trim_shifts.png] "Trim shift" \
        "trim code" "input-referred shift (mV)"]
    append script "set key top left Left reverse\nset xrange \[0:31\]\nset xtics 4\nset mxtics 4\n"
    append script "plot [join $lines {, }]\n"
    draw $script
}

proc plots::draw_spectrum {rows directory} {
    variable colours
    set script [datablock spectrum $rows]
    append script [header [file join $directory model_spectrum.png] "Model output spectrum, tt_1p20V_27C" \
        "frequency (MHz)" "level (dBc)"]
    append script "set key off\nset xrange \[0:*\]\nset offsets 0, 0, 5, 0\n"
    append script [format {plot $spectrum using 1:2 with lines lw 1.5 lc rgb '%s'} [lindex $colours 0]]\n
    draw $script
}

proc plots::main {arguments} {
    variable names
    if {[llength $arguments] < 2} {
        error "usage: tclsh scripts/plots.tcl RUN OUTPUT_DIR ?PLOT ...?"
    }
    set selected [lrange $arguments 2 end]
    if {[llength $selected] == 0} {
        set selected $names
    }
    lassign $arguments run directory
    if {![file isdirectory $run]} {
        error "$run: no such run folder"
    }

    # read everything first
    set data [dict create]
    foreach name $selected {
        switch -- $name {
            transfer { dict set data transfer [read_transfer $run] }
            trim_shifts { dict set data trim_shifts [read_trim $run] }
            model_spectrum { dict set data model_spectrum [read_spectrum $run] }
            default { error "unknown plot '$name', expected one of: $names" }
        }
    }

    file mkdir $directory
    dict for {name values} $data {
        switch -- $name {
            transfer { draw_transfer $values $directory }
            trim_shifts { draw_trim $values $directory }
            model_spectrum { draw_spectrum $values $directory }
        }
        puts "$name: drawn from $run"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {plots::main $argv} message]} {
        puts stderr "plots: $message"
        exit 1
    }
}
