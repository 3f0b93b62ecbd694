# unit cap_cmim capacitors of both cores in one array with a ring of dummy units. Rows run
# n n p p p p n n from the bottom, so both sides share the array's centroid, and the upper
# trim row of each side is the point mirror of its lower one, so every group of two or more
# units shares that centroid too.
# unit side as in cells/trim_array.spice and cells/vtc_core.spice (8.0 um2)
set capacitor_unit 2.83
# half unit side, 4.0 um2, half the unit's area
set capacitor_half 2.0
# unit-to-unit pitch within a row of one role
set capacitor_pitch 4.4
# row gap where the side changes, which holds the vss shield between the sides
set capacitor_boundary 7.4
# row gap between a trim row and a ramp row of the same side, which keeps the plates off the
# ramp rows' vss plates
set capacitor_apart 5.6
# 16 columns: the largest trim group's units in one row of a side
set capacitor_columns 16
# ramp capacitor units a side, as in cells/vtc_core.spice
set capacitor_ramp 32
# ramp unit side, 9.36 um2, so that the 32 ramp units make about 37.4 trim units
set capacitor_ramp_unit 3.06
set capacitor_rows {n ramp n trim p trim p ramp p ramp p trim n trim n ramp}

# lower trim row of each side, from the side's exit inwards; the half unit takes the unit's
# place in the mirror
set capacitor_trim {0 1 2 2 3 3 3 3 4 4 4 4 4 4 4 4}

# offset and layer of the plate lines under a trim row, strip by strip from the exit; the
# layers alternate so that neighbouring lines do not face each other
set capacitor_lines {-1.6 metal3 1.6 metal3 -0.8 metal3 0.8 metal3 0 metal3}

# the ramp rows leave on a strap over the ring, p to the left and n to the right; each trim
# row reaches its ramp row on a bridge at every column, so its plate lines see no strap
proc capacitor_draw {} {
    global capacitor_unit capacitor_half capacitor_pitch capacitor_boundary capacitor_apart \
        capacitor_columns capacitor_ramp capacitor_ramp_unit capacitor_rows capacitor_trim \
        capacitor_lines
    load capacitor_array
    set pitch $capacitor_pitch
    set columns $capacitor_columns
    set rows [expr {[llength $capacitor_rows] / 2}]
    set exit(p) -1
    set exit(n) 1
    set ring(p) -1
    set ring(n) $columns

    # rows, with a shield between the sides and the trim rows' plates kept apart from the
    # ramp rows' vss plates
    set r 0
    foreach {s use} $capacitor_rows {
        set side($r) $s
        set role($r) $use
        if {$r == 0} {
            set y(0) 0.0
        } else {
            set below [expr {$r - 1}]
            if {$s ne $side($below)} {
                set gap $capacitor_boundary
            } elseif {$use ne $role($below)} {
                set gap $capacitor_apart
            } else {
                set gap $pitch
            }
            set y($r) [expr {$y($below) + $gap}]
        }
        incr r
    }
    set y(-1) [expr {-$pitch}]
    set y($rows) [expr {$y([expr {$rows - 1}]) + $pitch}]
    for {set c -1} {$c <= $columns} {incr c} {
        set x($c) [expr {$c * $pitch}]
    }

    # bottom plate of every place: vss, a plate net, or the ramp where a strap leaves
    for {set r -1} {$r <= $rows} {incr r} {
        for {set c -1} {$c <= $columns} {incr c} {
            set bottom($c,$r) vss
            set size($c,$r) $capacitor_unit
        }
    }
    foreach s {p n} {
        set trims {}
        set ramps {}
        for {set r 0} {$r < $rows} {incr r} {
            if {$side($r) ne $s} continue
            if {$role($r) eq "trim"} {
                lappend trims $r
            } else {
                lappend ramps $r
                set bottom($ring($s),$r) ramp$s
            }
        }

        # ramp places left over: a vss dummy at the far end of the lower ramp row, and its
        # mirror at the exit end of the upper one, shorted to the ramp under the strap
        lassign $ramps first last
        set spare [expr {([llength $ramps] * $columns - $capacitor_ramp) / 2}]
        set end($first) [expr {$exit($s) < 0 ? $columns - 1 - $spare : $spare}]
        set end($last) [expr {$exit($s) < 0 ? $columns - 1 : 0}]
        for {set k 0} {$k < $spare} {incr k} {
            set c [expr {$exit($s) < 0 ? $columns - 1 - $k : $k}]
            set dummy($c,$first) 1
            set bottom([expr {$columns - 1 - $c}],$last) ramp$s
        }
        foreach r $ramps {
            for {set c 0} {$c < $columns} {incr c} {
                if {![info exists dummy($c,$r)]} {
                    set size($c,$r) $capacitor_ramp_unit
                }
            }
        }
        lassign $trims low high
        set k 0
        foreach g $capacitor_trim {
            set c [expr {$exit($s) < 0 ? $k : $columns - 1 - $k}]
            set mirror [expr {$columns - 1 - $c}]
            set bottom($c,$low) p$s$g
            set bottom($mirror,$high) p$s[expr {$g eq "0" ? "h" : $g}]
            if {$g eq "0"} {
                set size($mirror,$high) $capacitor_half
            }
            incr k
        }
        set lower($s) $low
        set upper($s) $high
    }

    # units, ring included
    box values 0 0 0 0
    magic::gencell sg13g2::cap_cmim scratch w $capacitor_unit l $capacitor_unit
    set unit [instance list celldef scratch]
    select cell scratch
    delete
    magic::gencell sg13g2::cap_cmim scratch w $capacitor_half l $capacitor_half
    set half [instance list celldef scratch]
    select cell scratch
    delete
    magic::gencell sg13g2::cap_cmim scratch w $capacitor_ramp_unit l $capacitor_ramp_unit
    set ramp [instance list celldef scratch]
    select cell scratch
    delete
    for {set r -1} {$r <= $rows} {incr r} {
        for {set c -1} {$c <= $columns} {incr c} {
            set def $unit
            if {$size($c,$r) == $capacitor_half} {
                set def $half
            } elseif {$size($c,$r) == $capacitor_ramp_unit} {
                set def $ramp
            }
            draw::place $def c${c}_$r $x($c) $y($r)
            set plate($c,$r) [expr {$size($c,$r) / 2.0 + 0.6}]
        }
    }

    # bottom plates of one net merged with their neighbours
    for {set r -1} {$r <= $rows} {incr r} {
        for {set c -1} {$c <= $columns} {incr c} {
            set net $bottom($c,$r)
            set right [expr {$c + 1}]
            if {$c < $columns && $bottom($right,$r) eq $net} {
                set h [expr {max($plate($c,$r), $plate($right,$r))}]
                draw::rect metal5 [expr {$x($c) + $plate($c,$r) - 0.1}] [expr {$y($r) - $h}] \
                    [expr {$x($right) - $plate($right,$r) + 0.1}] [expr {$y($r) + $h}]
            }
            set above [expr {$r + 1}]
            set outer [expr {$c < 0 || $c == $columns || $r < 0 || $above == $rows}]
            set close [expr {$r < $rows && abs($y($above) - $y($r) - $pitch) < 0.01}]
            if {$r < $rows && $bottom($c,$above) eq $net && ($close || $outer)} {
                set h [expr {min($plate($c,$r), $plate($c,$above))}]
                draw::rect metal5 [expr {$x($c) - $h}] [expr {$y($r) + $plate($c,$r) - 0.1}] \
                    [expr {$x($c) + $h}] [expr {$y($above) - $plate($c,$above) + 0.1}]

                # the hole between four plates of one net is closed, since the ramp units
                # leave gaps narrower than the metal5 space
                if {$close && $c < $columns && $bottom($right,$r) eq $net \
                        && $bottom($right,$above) eq $net} {
                    set low [expr {min($plate($c,$r), $plate($right,$r))}]
                    set high [expr {min($plate($c,$above), $plate($right,$above))}]
                    set left [expr {min($plate($c,$r), $plate($c,$above))}]
                    set next [expr {min($plate($right,$r), $plate($right,$above))}]
                    draw::rect metal5 [expr {$x($c) + $left - 0.1}] [expr {$y($r) + $low - 0.1}] \
                        [expr {$x($right) - $next + 0.1}] [expr {$y($above) - $high + 0.1}]
                }
            }
        }
    }

    # ring: both plates tied on a stub pointing out of the array
    set border [expr {$capacitor_unit / 2.0 + 0.3}]
    for {set r -1} {$r <= $rows} {incr r} {
        for {set c -1} {$c <= $columns} {incr c} {
            set xc $x($c)
            set yc $y($r)
            if {$c < 0 || $c == $columns} {
                set out [expr {$c < 0 ? -1 : 1}]
                set xv [expr {$xc + $out * ($border + 1.0)}]
                draw::rect metal5 [expr {$xc + $out * $border}] [expr {$yc - 0.6}] [expr {$xv + $out * 0.7}] [expr {$yc + 0.6}]
                draw::rect metal6 $xc [expr {$yc - 0.82}] [expr {$xv + $out * 0.63}] [expr {$yc + 0.82}]
                draw::square via5 $xv $yc 0.62
            } elseif {$r < 0 || $r == $rows} {
                set out [expr {$r < 0 ? -1 : 1}]
                set yv [expr {$yc + $out * ($border + 1.0)}]
                draw::rect metal5 [expr {$xc - 0.6}] [expr {$yc + $out * $border}] [expr {$xc + 0.6}] [expr {$yv + $out * 0.7}]
                draw::rect metal6 [expr {$xc - 0.82}] $yc [expr {$xc + 0.82}] [expr {$yv + $out * 0.63}]
                draw::square via5 $xc $yv 0.62
            }
        }
    }
    set top [expr {$y($rows) + $border + 1.7}]

    # ring dummies linked along the ring rows and columns
    for {set c -1} {$c < $columns} {incr c} {
        foreach r [list -1 $rows] {
            draw::rect metal6 $x($c) [expr {$y($r) - 0.82}] $x([expr {$c + 1}]) [expr {$y($r) + 0.82}]
        }
    }
    foreach c [list -1 $columns] {
        for {set r -1} {$r < $rows} {incr r} {
            set above [expr {$r + 1}]
            if {$bottom($c,$r) eq "vss" && $bottom($c,$above) eq "vss"} {
                draw::rect metal6 [expr {$x($c) - 0.82}] $y($r) [expr {$x($c) + 0.82}] $y($above)
            }
        }
    }

    # vss shields between the sides
    for {set r 1} {$r < $rows} {incr r} {
        set below [expr {$r - 1}]
        if {$side($r) eq $side($below)} continue
        set ys [expr {($y($r) + $y($below)) / 2.0}]
        draw::rect metal6 $x(-1) [expr {$ys - 0.82}] $x($columns) [expr {$ys + 0.82}]
    }

    # straps of the ramp rows, out to a bus beyond the ring, and bridges from the trim rows
    set ports {}
    foreach s {p n} {
        set bus [expr {$x($ring($s)) + $exit($s) * 5.805}]
        for {set r 0} {$r < $rows} {incr r} {
            if {$side($r) ne $s} continue
            if {$role($r) eq "ramp"} {
                draw::rect metal6 $x($end($r)) [expr {$y($r) - 0.82}] $bus [expr {$y($r) + 0.82}]
                continue
            }
            foreach next [list [expr {$r - 1}] [expr {$r + 1}]] {
                if {$next < 0 || $next >= $rows || $side($next) ne $s || $role($next) ne "ramp"} {
                    continue
                }
                for {set c 0} {$c < $columns} {incr c} {
                    if {![info exists dummy($c,$next)]} {
                        draw::rect metal6 [expr {$x($c) - 0.82}] $y($r) [expr {$x($c) + 0.82}] $y($next)
                        continue
                    }

                    # a unit above a dummy reaches the ramp through its neighbour in the row, and
                    # the dummy's top plate joins the ring's
                    set inward [expr {$c + $exit($s)}]
                    set outward [expr {$c - $exit($s)}]
                    draw::rect metal6 $x($c) [expr {$y($r) - 0.82}] $x($inward) [expr {$y($r) + 0.82}]
                    draw::rect metal6 $x($c) [expr {$y($next) - 0.82}] $x($outward) [expr {$y($next) + 0.82}]
                }
            }
        }
        draw::rect metal6 [expr {$bus - 0.82}] [expr {$y(0) - 0.82}] [expr {$bus + 0.82}] $top
        lappend ports ramp$s $bus

        # vss under the bus, where the plate lines pass
        set inner [expr {$x($ring($s)) + $exit($s) * 3.625}]
        set outer [expr {$x($ring($s)) + $exit($s) * 7.625}]
        foreach r [list $lower($s) $upper($s)] {
            draw::rect metal5 $inner [expr {$y($r) - 2.6}] $outer [expr {$y($r) + 2.6}]
            draw::rect metal5 [expr {$x($ring($s)) + $exit($s) * 3.3}] [expr {$y($r) - 0.6}] \
                $inner [expr {$y($r) + 0.6}]
        }

        # plate lines under the trim row, from the exit end of each strip, ending on metal4
        set exits {}
        set tip [expr {$outer + $exit($s) * 0.5}]
        foreach r [list $lower($s) $upper($s)] {
            set strip 0
            set previous ""
            for {set k 0} {$k < $columns} {incr k} {
                set c [expr {$exit($s) < 0 ? $k : $columns - 1 - $k}]
                set net $bottom($c,$r)
                if {$net eq $previous} continue
                set previous $net
                lassign [lrange $capacitor_lines [expr {2 * $strip}] [expr {2 * $strip + 1}]] offset layer
                set yl [expr {$y($r) + $offset}]
                set margin [expr {$size($c,$r) / 2.0 + 0.3}]
                set xv [expr {$x($c) + $exit($s) * $margin}]
                draw::via via4 $xv $yl
                set xe [expr {$tip - $exit($s) * 0.2}]
                for {set m 4} {"metal$m" ne $layer} {incr m -1} {
                    set below [expr {$m - 1}]
                    foreach xs [list $xv $xe] {
                        draw::square metal$m $xs $yl 0.4
                        draw::via via$below $xs $yl
                    }
                }
                draw::wire $layer 0.2 [expr {$xv - $exit($s) * 0.15}] $yl $tip $yl
                lappend exits $net $yl
                incr strip
            }
        }
        dict set sides $s [dict create x $tip exits $exits]
    }

    # vss risers from the top ring row
    foreach c [list 1 [expr {$columns / 2}] [expr {$columns - 2}]] {
        set yv [expr {$y($rows) + $border}]
        draw::via via4 $x($c) $yv
        draw::wire metal4 0.2 $x($c) [expr {$yv - 0.15}] $x($c) $top
        lappend ports vss $x($c)
    }

    return [dict create ports $ports top $top sides $sides \
        left [expr {$x(-1) - 7.625}] right [expr {$x($columns) + 7.625}] \
        bottom [expr {$y(-1) - $border - 1.7}]]
}
