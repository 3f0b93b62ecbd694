# vtc_core: both ramp cores with their comparators, the shared ramp source, the plate switches
# and the common-centroid capacitor array. Core p is drawn left of the centre line and core n
# is its mirror image. Run from build/layout, where the cells and the GDS are written.
set here [file dirname [file normalize [info script]]]
foreach part {draw comparator ramp_core trim_array ramp_source capacitors} {
    source [file join $here $part.tcl]
}

drc off
units internal
snap internal

# space between neighbouring parts in the row; drc passes with it
set gap 3.0
# track pitch of the core's metal5 channel over the parts
set pitch 1.2

# parts, each in its own cell
set parts(comparator) [comparator_draw]
set parts(ramp_core) [ramp_draw]
set parts(trim_array) [trim_draw]
set parts(ramp_source) [source_draw]
set array [capacitor_draw]

# nets of each part in the core, for core p and core n
set nets(comparator) {
    p {vdd vdd vss vss vbt vbt ramp rampp vin inp rst rst fire firep}
    n {vdd vdd vss vss vbt vbt ramp rampn vin inn rst rst fire firen}
}
set nets(ramp_core) {
    p {vdd vdd vss vss vbc vbc rst rst fire firep ramp rampp source sourcep}
    n {vdd vdd vss vss vbc vbc rst rst fire firen ramp rampn source sourcen}
}
set nets(trim_array) {
    p {vdd vdd vss vss vref vref plate plate plateb plateb b4 vss b3 vdd b2 vdd b1 vdd b0 vdd
       half vdd}
    n {vdd vdd vss vss vref vref plate plate plateb plateb b4 trim4 b3 trim3 b2 trim2 b1 trim1
       b0 trim0 half shrt}
}

# channel tracks from the bottom, the quiet lines apart from the switching ones by a vss
# track; the source's nets come last because its risers come down from above the channel
set signals {trim4 trim3 trim2 trim1 trim0 shrt plate plateb rst rstb firep firen vss vref vbc
    vbt inp inn}
set upper {vdd vbp sourcep sourcen}
set ports {vdd vss vbp vbc vbt inp inn vref rst rstb plate plateb trim4 trim3 trim2 trim1 trim0
    shrt firep firen}

load vtc_core

set top [expr {max([dict get $parts(trim_array) height], [dict get $parts(ramp_core) height], \
    [dict get $parts(comparator) height])}]
set columns $capacitor_columns
set xarray [expr {-($columns - 1) * $capacitor_pitch / 2.0}]

# plate lines: each side's lines leave the array at the rows of its trim units and run to the
# switch rows, so the array sits as high as the switch rows of those nets allow
set plate_gap 8.0
set sides [dict get $array sides]
set width [dict get $parts(trim_array) width]
set height [dict get $parts(trim_array) height]
set best ""
for {set drop 0.0} {$drop <= $height - ([dict get $array top] - [dict get $array bottom])} \
        {set drop [expr {$drop + 0.5}]} {
    set yarray [expr {$top - [dict get $array top] - $drop}]
    set cost $drop
    foreach {net y} [dict get $parts(trim_array) sides] {
        set yp [expr {$top - $height + $y}]
        set levels [list $yp]
        foreach {exit yl} [dict get $sides p exits] {
            set ye [expr {$yarray + $yl}]
            if {$exit eq "pp[string range $net 1 end]"} {
                lappend levels $ye
            } elseif {abs($ye - $yp) < 0.5} {
                set cost Inf
            }
        }
        set cost [expr {$cost + [tcl::mathfunc::max {*}$levels] - [tcl::mathfunc::min {*}$levels]}]
    }
    if {$best eq "" || $cost < $best} {
        set best $cost
        set chosen $yarray
    }
}
set yarray $chosen
draw::place capacitor_array array $xarray $yarray
foreach {net x} [dict get $array ports] {
    if {$net in {rampp rampn}} {
        set bus($net) [expr {$xarray + $x}]
    } else {
        lappend rise($net) [expr {$xarray + $x}] [expr {$yarray + [dict get $array top]}]
    }
}

# trim switches beside the array, then the ramp core and the comparator; core n mirrored
set edge [expr {$xarray + [dict get $sides p x] - $plate_gap}]
foreach part {trim_array ramp_core comparator} {
    set width [dict get $parts($part) width]
    set height [dict get $parts($part) height]
    set left [expr {$edge - $width}]
    draw::place $part ${part}_p $left [expr {$top - $height}]
    draw::place $part ${part}_n [expr {-$left}] [expr {$top - $height}] h
    foreach side {p n} {
        set map [dict get $nets($part) $side]
        foreach {net x} [dict get $parts($part) ports] {
            set xs [expr {$side eq "p" ? $left + $x : -$left - $x}]
            lappend rise([dict get $map $net]) $xs $top
        }
    }
    if {$part eq "trim_array"} {
        set switches $left
    }
    set edge [expr {$left - $gap}]
}

# plate channel: lines from the array on metal4, a metal3 riser for each net, and metal4 on
# to the switch row's track
set width [dict get $parts(trim_array) width]
set height [dict get $parts(trim_array) height]
foreach side {p n} {
    set out [expr {$side eq "p" ? -1 : 1}]
    set start [expr {$xarray + [dict get $sides $side x]}]
    set end [expr {$side eq "p" ? $switches + $width : -$switches - $width}]
    set k 0
    set horizontals {}
    foreach {net y} [dict get $parts(trim_array) sides] {
        set xr [expr {$start + $out * (1.5 + $k)}]
        set yp [expr {$top - $height + $y}]
        set levels [list $yp]
        foreach {exit yl} [dict get $sides $side exits] {
            if {$exit ne "p$side[string range $net 1 end]"} continue
            set ye [expr {$yarray + $yl}]
            set far [expr {$xr + $out * 0.15}]
            draw::wire metal4 0.2 [expr {$start - $out * 0.1}] $ye $far $ye
            draw::via via3 $xr $ye
            lappend levels $ye
            lappend horizontals $ye $start $far
        }
        draw::wire metal3 0.2 $xr [expr {[tcl::mathfunc::min {*}$levels] - 0.15}] \
            $xr [expr {[tcl::mathfunc::max {*}$levels] + 0.15}]
        draw::via via3 $xr $yp
        draw::wire metal3 0.2 $end $yp [expr {$end - $out * 0.4}] $yp
        draw::via via3 [expr {$end - $out * 0.25}] $yp
        set near [expr {$xr - $out * 0.15}]
        draw::wire metal4 0.2 [expr {$end - $out * 0.1}] $yp $near $yp
        lappend horizontals $yp $near $end
        incr k
    }
    if {$xr * $out > $end * $out - 1.0} {
        error "plate channel of core $side is too narrow"
    }

    # metal4 pieces of different nets must not meet
    foreach {y1 a1 b1} $horizontals {
        foreach {y2 a2 b2} $horizontals {
            if {$y1 == $y2 && $a1 == $a2} continue
            set low1 [expr {min($a1, $b1)}]
            set high1 [expr {max($a1, $b1)}]
            set low2 [expr {min($a2, $b2)}]
            set high2 [expr {max($a2, $b2)}]
            if {abs($y1 - $y2) < 0.45 && $low1 < $high2 && $low2 < $high1} {
                error "plate lines of core $side meet at y $y1 and $y2"
            }
        }
    }
}

# ramps: the bus of each side rises to a metal6 line above the parts, which picks up the
# ramp core's and comparator's risers
set yramp [expr {$top + 2.0}]
foreach net {rampp rampn} {
    set xb $bus($net)
    draw::rect metal6 [expr {$xb - 0.82}] [expr {$yarray + [dict get $array top] - 0.1}] \
        [expr {$xb + 0.82}] [expr {$yramp + 0.82}]
    set xs [list $xb]
    foreach {x y} $rise($net) {
        draw::wire metal4 0.2 $x $y $x [expr {$yramp + 0.15}]
        draw::via via4 $x $yramp
        draw::square metal5 $x $yramp 0.8
        draw::square via5 $x $yramp 0.62
        lappend xs $x
    }
    draw::rect metal6 [expr {[tcl::mathfunc::min {*}$xs] - 0.82}] [expr {$yramp - 0.82}] \
        [expr {[tcl::mathfunc::max {*}$xs] + 0.82}] [expr {$yramp + 0.82}]
}

# channel
set y [expr {$yramp + 3.0}]
foreach net $signals {
    set level($net) $y
    set y [expr {$y + $pitch}]
}
foreach net $upper {
    set level($net) $y
    set y [expr {$y + $pitch}]
}
set ceiling [expr {$y + 2.0}]

# ramp source above the channel, upside down so that its nets come down into it
set width [dict get $parts(ramp_source) width]
set height [dict get $parts(ramp_source) height]
draw::place ramp_source source [expr {-$width / 2.0}] [expr {$ceiling + $height}] v
foreach {net x} [dict get $parts(ramp_source) ports] {
    lappend fall($net) [expr {-$width / 2.0 + $x}] $ceiling
}

# risers, falls and tracks
foreach net [concat $signals $upper] {
    set xs {}
    set yt $level($net)
    if {[info exists rise($net)]} {
        foreach {x y} $rise($net) {
            draw::wire metal4 0.2 $x $y $x [expr {$yt + 0.15}]
            draw::via via4 $x $yt
            lappend xs $x
        }
    }
    if {[info exists fall($net)]} {
        foreach {x y} $fall($net) {
            draw::wire metal4 0.2 $x $y $x [expr {$yt - 0.15}]
            draw::via via4 $x $yt
            lappend xs $x
        }
    }
    set x1 [expr {[llength $xs] ? [tcl::mathfunc::min {*}$xs] : 0}]
    set x2 [expr {[llength $xs] ? max([tcl::mathfunc::max {*}$xs], $x1 + 1.0) : 2}]
    draw::wire metal5 0.3 [expr {$x1 - 0.15}] $yt [expr {$x2 + 0.15}] $yt
    if {$net in $ports} {
        draw::pin $net metal5 $x1 $yt
    }
}

select top cell
gds write vtc_core.gds
quit -noprompt
