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

set gap 3.0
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
       half vdd p4 pp4 p3 pp3 p2 pp2 p1 pp1 p0 pp0 ph pph}
    n {vdd vdd vss vss vref vref plate plate plateb plateb b4 trim4 b3 trim3 b2 trim2 b1 trim1
       b0 trim0 half shrt p4 pn4 p3 pn3 p2 pn2 p1 pn1 p0 pn0 ph pnh}
}

# channel tracks from the bottom, the quiet lines apart from the switching ones; the ramps
# land from the array's top metal straps, and the source's nets come last because its risers
# come down from above the channel
set signals {trim4 trim3 trim2 trim1 trim0 shrt plate plateb rst rstb firep firen
    pp0 pp1 pp2 pp3 pp4 pph pn0 pn1 pn2 pn3 pn4 pnh vss vbc vbt vref inp inn}
set wide {rampp rampn}
set upper {vdd vbp sourcep sourcen}
set ports {vdd vss vbp vbc vbt inp inn vref rst rstb plate plateb trim4 trim3 trim2 trim1 trim0
    shrt firep firen}

load vtc_core

# capacitor array on the centre line, its top edge on the channel
set top [expr {max([dict get $parts(trim_array) height], [dict get $parts(ramp_core) height], \
    [dict get $parts(comparator) height])}]
set columns [llength $capacitor_sides]
set xarray [expr {-($columns - 1) * $capacitor_pitch / 2.0}]
set yarray [expr {$top - [dict get $array top]}]
draw::place capacitor_array array $xarray $yarray
foreach {net x} [dict get $array ports] {
    if {$net in {rampp rampn}} {
        lappend strap($net) [expr {$xarray + $x}] $top
    } else {
        lappend rise($net) [expr {$xarray + $x}] $top
    }
}

# parts of core p leftwards from the array, core n mirrored to the right
set edge [expr {$xarray + [dict get $array left] - $gap}]
foreach part {comparator ramp_core trim_array} {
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
    set edge [expr {$left - $gap}]
}

# channel
set y [expr {$top + 2.0}]
foreach net $signals {
    set level($net) $y
    set y [expr {$y + $pitch}]
}
set y [expr {$y + 0.7}]
foreach net $wide {
    set level($net) $y
    set y [expr {$y + 2.5}]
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
foreach net [concat $signals $wide $upper] {
    set xs {}
    set yt $level($net)
    if {[info exists strap($net)]} {
        foreach {x y} $strap($net) {
            draw::rect metal6 [expr {$x - 0.82}] $y [expr {$x + 0.82}] [expr {$yt + 0.63}]
            draw::square metal5 $x $yt 0.8
            draw::square via5 $x $yt 0.62
            lappend xs $x
        }
    }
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
