# unit cap_cmim capacitors of both cores in one array with a ring of dummy units. Columns
# run p n n p p n ..., so both sides share a centroid in x. Each side's groups sit in pairs
# placed point-symmetrically about the array's centre, so every group of two or more units
# shares that centroid too; the unit and the half unit of each side lie at the centre.
set capacitor_unit 2.83
set capacitor_half 2.0
set capacitor_pitch 4.4
set capacitor_rows 11
set capacitor_sides {p n n p p n n p p n n p}

# pairs of each side: pair of columns (0 innermost), row of the left unit, group; the rest of
# each side holds its 34 ramp units
set capacitor_pairs {
    0 5 centre
    0 4 1
    0 6 2   0 3 2
    0 7 3   1 5 3   1 4 3   1 6 3
    0 2 4   0 8 4   1 3 4   1 7 4   0 1 4   0 9 4   1 2 4   1 8 4
}

proc capacitor_draw {} {
    global capacitor_unit capacitor_half capacitor_pitch capacitor_rows capacitor_sides capacitor_pairs
    load capacitor_array
    set pitch $capacitor_pitch
    set columns [llength $capacitor_sides]
    set last [expr {$capacitor_rows - 1}]

    # bottom plate net of every interior unit
    foreach side {p n} {
        set cols {}
        set c 0
        foreach s $capacitor_sides {
            if {$s eq $side} {lappend cols $c}
            incr c
        }
        set half [expr {[llength $cols] / 2}]
        set pairs {}
        for {set k 0} {$k < $half} {incr k} {
            lappend pairs [list [lindex $cols [expr {$half - 1 - $k}]] [lindex $cols [expr {$half + $k}]]]
        }
        foreach pair $pairs {
            for {set r 0} {$r < $capacitor_rows} {incr r} {
                set group([lindex $pair 0],$r) ramp
                set group([lindex $pair 1],[expr {$last - $r}]) ramp
            }
        }
        foreach {pc r name} $capacitor_pairs {
            set pair [lindex $pairs $pc]
            if {$name eq "centre"} {
                set group([lindex $pair 0],$r) 0
                set group([lindex $pair 1],[expr {$last - $r}]) h
            } else {
                set group([lindex $pair 0],$r) $name
                set group([lindex $pair 1],[expr {$last - $r}]) $name
            }
        }
    }

    # units, ring included: column -1 to columns, row -1 to rows
    set ports {}
    box values 0 0 0 0
    magic::gencell sg13g2::cap_cmim scratch w $capacitor_unit l $capacitor_unit
    set unit [instance list celldef scratch]
    select cell scratch
    delete
    magic::gencell sg13g2::cap_cmim scratch w $capacitor_half l $capacitor_half
    set half [instance list celldef scratch]
    select cell scratch
    delete

    for {set c -1} {$c <= $columns} {incr c} {
        set xc [expr {$c * $pitch}]
        set ring [expr {$c < 0 || $c == $columns}]
        set side [expr {$ring ? "" : [lindex $capacitor_sides $c]}]
        set lines {}
        for {set r -1} {$r <= $capacitor_rows} {incr r} {
            set yc [expr {$r * $pitch}]
            set interior [expr {!$ring && $r >= 0 && $r < $capacitor_rows}]
            set net vss
            set size $capacitor_unit
            if {$interior} {
                set g $group($c,$r)
                if {$g eq "h"} {
                    set size $capacitor_half
                    draw::place $half c${c}_$r $xc $yc
                } else {
                    draw::place $unit c${c}_$r $xc $yc
                }
                set net [expr {$g eq "ramp" ? "vss" : "p${side}$g"}]
            } else {
                draw::place $unit c${c}_$r $xc $yc
            }
            set border [expr {$size / 2.0 + 0.3}]

            # dummies: both plates on vss, or on the ramp where the column's strap passes
            if {!$interior} {
                if {$ring} {
                    set out [expr {$c < 0 ? -1 : 1}]
                    set xv [expr {$xc + $out * ($border + 0.3 + 0.7)}]
                    draw::rect metal5 [expr {$xc + $out * $border}] [expr {$yc - 0.6}] [expr {$xv + $out * 0.7}] [expr {$yc + 0.6}]
                    draw::rect metal6 $xc [expr {$yc - 0.82}] [expr {$xv + $out * 0.63}] [expr {$yc + 0.82}]
                    draw::square via5 $xv $yc 0.62
                } else {
                    set out [expr {$r < 0 ? -1 : 1}]
                    set yv [expr {$yc + $out * ($border + 0.3 + 0.7)}]
                    draw::rect metal5 [expr {$xc - 0.6}] [expr {$yc + $out * $border}] [expr {$xc + 0.6}] [expr {$yv + $out * 0.7}]
                    draw::rect metal6 [expr {$xc - 0.82}] $yc [expr {$xc + 0.82}] [expr {$yv + $out * 0.63}]
                    draw::square via5 $xc $yv 0.62
                }
                if {$r == $capacitor_rows && !$ring} {
                    continue
                }
            }
            dict lappend lines $net $yc
            set bottom($c,$r) [expr {$yc - $border}]
        }

        # bottom plates on metal4 lines under the column, up to the top edge
        set top [expr {($capacitor_rows + 1) * $pitch}]
        set slot 0
        foreach net [lsort [dict keys $lines]] {
            set xl [expr {$xc - 1.5 + 0.5 * $slot}]
            set levels [dict get $lines $net]
            set low [expr {[tcl::mathfunc::min {*}$levels] - ($capacitor_unit / 2.0 + 0.3) - 0.15}]
            draw::wire metal4 0.2 $xl $low $xl $top
            foreach yc $levels {
                set r [expr {int(round($yc / $pitch))}]
                draw::via via4 $xl [expr {$bottom($c,$r) + 0.0}]
            }
            lappend ports $net $xl
            incr slot
        }

        # top plates on a strap up to the top edge
        if {!$ring} {
            draw::rect metal6 [expr {$xc - 0.82}] 0 [expr {$xc + 0.82}] $top
            lappend ports ramp$side $xc
        }
    }
    return [dict create ports $ports top $top \
        left [expr {-$pitch - $capacitor_unit / 2.0 - 3.5}] \
        right [expr {$columns * $pitch + $capacitor_unit / 2.0 + 3.5}] \
        bottom [expr {-$pitch - $capacitor_unit / 2.0 - 3.5}]]
}
