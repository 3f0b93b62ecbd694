namespace eval draw {
    variable devices {}
    variable pitch 0.5
    variable margin 0.6
}

# magic works in internal units of 5 nm here
proc draw::i {x} {
    return [expr {int(round($x * 200.0))}]
}

proc draw::rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} {lassign [list $x1 $x2] x2 x1}
    if {$y1 > $y2} {lassign [list $y1 $y2] y2 y1}
    box values [i $x1] [i $y1] [i $x2] [i $y2]
    paint $layer
}

proc draw::square {layer x y size} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# a wire of the given width along one axis, from x1 y1 to x2 y2
proc draw::wire {layer width x1 y1 x2 y2} {
    set h [expr {$width / 2.0}]
    if {$x1 == $x2} {
        rect $layer [expr {$x1 - $h}] $y1 [expr {$x1 + $h}] $y2
    } else {
        rect $layer $x1 [expr {$y1 - $h}] $x2 [expr {$y1 + $h}]
    }
}

# via2 between a metal2 stub and a metal3 track, via3 and via4 likewise
proc draw::via {type x y} {
    square $type $x $y 0.2
}

proc draw::pin {text layer x y} {
    box values [i $x] [i $y] [i $x] [i $y]
    label $text c $layer
    port make
}

# device cells from the kit's generator, one cell for each size; the generator's own guard
# ring sits too close to a gate with no contact at its end (pSD.i, pSD.j), so the ring is
# drawn apart with the kit's guard_ring procedure
proc draw::devdef {kind w l nf {split 0} {tie ""}} {
    variable devices
    set key "$kind $w $l $nf"
    if {$split} {
        append key " split"
    }
    # the generator calls the even stripes drains
    set vias {}
    if {$tie ne ""} {
        append key " tie $tie"
        set vias [list [expr {$tie ? "viasrc" : "viadrn"}] 0]
    }
    if {[dict exists $devices $key]} {
        return [dict get $devices $key]
    }
    box values 0 0 0 0
    magic::gencell sg13g2::sg13_lv_${kind}mos scratch w $w l $l nf $nf guard 0 \
        topc 1 botc 0 viagate 0 conn_gates [expr {$nf > 1 && !$split}] {*}$vias
    set def [instance list celldef scratch]
    select cell scratch
    delete
    place $def scratch 0 0
    select cell scratch
    lassign [box values] x1 y1 x2 y2
    delete
    set x1 [expr {$x1 / 200.0}]
    set y1 [expr {$y1 / 200.0}]
    set x2 [expr {$x2 / 200.0}]
    set y2 [expr {$y2 / 200.0}]

    # pmos boxes carry the nwell
    set well [expr {$kind eq "p" ? 0.31 : 0.0}]
    set stripe [expr {($x2 - $x1 - 0.30 - 2 * $well) / $nf}]
    set value [dict create def $def x1 $x1 y1 $y1 x2 $x2 y2 $y2 well $well stripe $stripe]
    dict set devices $key $value
    return $value
}

proc draw::place {def name x y {orient ""}} {
    box values [i $x] [i $y] [i $x] [i $y]
    if {$orient eq ""} {
        getcell $def child 0 0
    } else {
        getcell $def $orient child 0 0
    }
    identify $name
}

# half width and half height of a device with its ring
proc draw::footprint {geometry} {
    dict with geometry {}
    set margin [expr {0.9 + $well}]
    return [list [expr {($x2 - $x1) / 2.0 + $margin}] [expr {($y2 - $y1) / 2.0 + $margin}]]
}

# places a device and its ring centred at x y; returns the points where its stripes, gates
# and ring are reached on metal2
proc draw::device {name kind w l nf x y {split 0} {tie ""}} {
    set geometry [devdef $kind $w $l $nf $split $tie]
    dict with geometry {}
    set x0 [expr {$x - ($x1 + $x2) / 2.0}]
    set y0 [expr {$y - ($y1 + $y2) / 2.0}]
    place $def $name $x0 $y0

    # stripes, with more metal1 on narrow ones for its minimum area
    set yg [expr {$y0 + $y2 - 0.15}]
    set stripes {}
    for {set k 0} {$k <= $nf} {incr k} {
        set xs [expr {$x0 + ($k - $nf / 2.0) * $stripe}]
        if {$w < 0.45} {
            rect metal1 [expr {$xs - 0.13}] [expr {$yg - 0.85}] [expr {$xs + 0.13}] [expr {$yg - 0.4}]
        }
        lappend stripes [list $xs [expr {$yg - 0.3}]]
    }

    # gate vias above the gate contacts
    set gates {}
    for {set k 0} {$k < $nf} {incr k} {
        set xg [expr {$x0 + ($k + 0.5 - $nf / 2.0) * $stripe}]
        rect metal1 [expr {$xg - 0.13}] [expr {$yg - 0.08}] [expr {$xg + 0.13}] [expr {$yg + 0.5}]
        via via1 $xg [expr {$yg + 0.35}]
        lappend gates [list $xg [expr {$yg + 0.2}]]
    }

    # ring, and its via at the lower left corner
    set gw [expr {$x2 - $x1 + 1.5}]
    set gh [expr {$y2 - $y1 + 1.5}]
    if {$kind eq "n"} {
        set types {plus_diff_type psd plus_contact_type psc sub_type psub}
    } else {
        set types {plus_diff_type nsd plus_contact_type nsc sub_type nwell}
        set hx [expr {$gw / 2.0 + 0.15 + $well}]
        set hy [expr {$gh / 2.0 + 0.15 + $well}]
        rect nwell [expr {$x - $hx}] [expr {$y - $hy}] [expr {$x + $hx}] [expr {$y + $hy}]
    }
    box values [i $x] [i $y] [i $x] [i $y]
    sg13g2::guard_ring $gw $gh [dict merge $sg13g2::ruleset $types]
    set xb [expr {$x - $gw / 2.0 - 0.07}]
    set yb [expr {$y - $gh / 2.0 - 0.07}]
    rect metal1 [expr {$xb - 0.15}] [expr {$yb - 0.15}] [expr {$xb + 0.15}] [expr {$yb + 0.15}]
    via via1 $xb $yb

    # stripes of the tied parity run down to the ring on metal1 and need no stub
    if {$tie ne ""} {
        for {set k $tie} {$k <= $nf} {incr k 2} {
            lassign [lindex $stripes $k] xs ys
            rect metal1 [expr {$xs - 0.15}] $yb [expr {$xs + 0.15}] [expr {$ys - 0.1}]
            lset stripes $k {}
        }
    }

    return [dict create stripes $stripes gates $gates bulk [list $xb [expr {$yb + 0.15}]]]
}

# two rppd resistors side by side from the kit's generator, inside its own ptap ring, and laid
# on their side; FIXED_BBOX is the ring's contact line
proc draw::resdef {w l} {
    variable devices
    set key "r $w $l"
    if {[dict exists $devices $key]} {
        return [dict get $devices $key]
    }
    box values 0 0 0 0
    magic::gencell sg13g2::rppd scratch w $w l $l nx 2 guard 1 bar 0 doports 0
    set def [instance list celldef scratch]
    select cell scratch
    delete
    set cell [cellname list self]
    load $def
    lassign [property FIXED_BBOX] x1 y1 x2 y2
    load $cell
    set value [dict create def $def rx [expr {$x2 / 200.0}] ry [expr {$y2 / 200.0}] \
        offset [expr {($w + 0.48) / 2.0}]]
    dict set devices $key $value
    return $value
}

# places the pair centred at x y; returns the ends of the lower resistor as stripes and those
# of the upper one as gates, left to right, and the ring
proc draw::resistors {name w l x y} {
    set geometry [resdef $w $l]
    dict with geometry {}
    place $def $name $x $y 90

    # magic writes no EXTBlock over rppd (Rppd.d), so it goes in as a mask hint, 0.18 um
    # around the poly, which lies 0.56 um inside the ring's contact line
    set hx [expr {$ry - 0.38}]
    set hy [expr {$rx - 0.38}]
    set hint [list [i [expr {$x - $hx}]] [i [expr {$y - $hy}]] [i [expr {$x + $hx}]] \
        [i [expr {$y + $hy}]]]
    if {![catch {property MASKHINTS_EXTBLOCK} previous] && $previous ne ""} {
        set hint [concat $previous $hint]
    }
    property MASKHINTS_EXTBLOCK $hint

    # end contacts 0.75 um inside the contact line
    set xe [expr {$ry - 0.75}]
    set stripes [list [list [expr {$x - $xe}] [expr {$y - $offset}]] \
        [list [expr {$x + $xe}] [expr {$y - $offset}]]]
    set gates [list [list [expr {$x - $xe}] [expr {$y + $offset}]] \
        [list [expr {$x + $xe}] [expr {$y + $offset}]]]

    set xb [expr {$x - $ry}]
    set yb [expr {$y - $rx}]
    rect metal1 [expr {$xb - 0.15}] [expr {$yb - 0.15}] [expr {$xb + 0.15}] [expr {$yb + 0.15}]
    via via1 $xb $yb

    return [dict create stripes $stripes gates $gates bulk [list $xb [expr {$yb + 0.15}]]]
}

# half width and half height of any part of a row, and the part placed centred at x y
proc draw::outline {device} {
    dict with device {}
    if {$kind eq "r"} {
        set geometry [resdef $w $l]
        return [list [expr {[dict get $geometry ry] + 0.15}] [expr {[dict get $geometry rx] + 0.15}]]
    }
    return [footprint [devdef $kind $w $l $nf [expr {[llength $gate] > 1}] [tie $device]]]
}

proc draw::part {device x y} {
    dict with device {}
    if {$kind eq "r"} {
        return [resistors $name $w $l $x $y]
    }
    return [device $name $kind $w $l $nf $x $y [expr {[llength $gate] > 1}] [tie $device]]
}

# parity of the stripes that a tied device joins to its ring (those all on its bulk), or none
proc draw::tie {device} {
    if {![dict exists $device tied] || ![dict get $device tied]} {
        return ""
    }
    set stripes [dict get $device stripes]
    foreach parity {0 1} {
        set all 1
        for {set k $parity} {$k < [llength $stripes]} {incr k 2} {
            if {[lindex $stripes $k] ne [dict get $device bulk]} {
                set all 0
            }
        }
        if {$all} {
            return $parity
        }
    }
    error "[dict get $device name] has no stripes of one parity on its bulk"
}

# rows of devices, each between a channel of metal3 tracks below (sources, drains and rings)
# and one above (gates); nets that span channels or leave the part rise on metal4
namespace eval rows {
    variable rows {}
}

# a device as the schematic gives it, w the total width
proc rows::mos {name kind d g s b w l nf} {
    set stripes {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend stripes [expr {$k % 2 ? $s : $d}]
    }
    return [dict create name $name kind $kind w [expr {double($w) / $nf}] l $l nf $nf \
        gate $g bulk $b stripes $stripes]
}

# a device with its own stripe nets, left to right, for interdigitated pairs
proc rows::fingers {name kind g b w l nf stripes} {
    return [dict create name $name kind $kind w [expr {double($w) / $nf}] l $l nf $nf \
        gate $g bulk $b stripes $stripes]
}

# two resistors side by side, lower and upper each the nets of its ends, left to right
proc rows::resistors {name w l lower upper bulk} {
    return [dict create name $name kind r w $w l $l nf 1 gate $upper bulk $bulk stripes $lower]
}

proc rows::begin {} {
    variable rows {}
}

proc rows::row {gap devices} {
    variable rows
    lappend rows [list $gap $devices]
}

proc rows::track_add {channel net x} {
    upvar 1 points points
    dict lappend points [list $channel $net] $x
}

# draws the rows and their wiring into the edit cell; returns the part's height and the
# x of each external net's riser, which ends at the part's top edge, and the y of each side
# net, whose track runs on to the part's right edge instead
proc rows::finish {externals {sides {}}} {
    variable rows
    set pitch $::draw::pitch
    set margin $::draw::margin
    set points {}
    set tracks {}
    set y 0.0
    set width 0.0
    set channel 0

    foreach row $rows {
        lassign $row gap devices

        # sizes first
        set height 0.0
        set bottom {}
        set top {}
        foreach device $devices {
            lassign [draw::outline $device] hw hh
            set height [expr {max($height, 2 * $hh)}]
            foreach net [concat [dict get $device stripes] [list [dict get $device bulk]]] {
                if {$net ni $bottom} {lappend bottom $net}
            }
            foreach net [dict get $device gate] {
                if {$net ni $top} {lappend top $net}
            }
        }

        # source and drain channel
        set below $channel
        set y [expr {$y + $margin}]
        foreach net $bottom {
            dict set tracks $channel $net $y
            set y [expr {$y + $pitch}]
        }
        set base [expr {$y + $margin}]

        # devices, bottoms aligned; wells of one net may sit closer
        set x 0.0
        set previous {}
        set above [expr {$channel + 1}]
        set gates {}
        foreach device $devices {
            lassign [draw::outline $device] hw hh
            set this [list [dict get $device kind] [dict get $device bulk]]
            if {$previous ne ""} {
                set x [expr {$x + ($this eq $previous ? 1.0 : $gap)}]
            }
            set previous $this
            set terminals [draw::part $device [expr {$x + $hw}] [expr {$base + $hh}]]

            foreach net [dict get $device stripes] point [dict get $terminals stripes] {
                if {$point eq ""} continue
                lassign $point xs ys
                set yt [dict get $tracks $below $net]
                draw::wire metal2 0.2 $xs $ys $xs [expr {$yt - 0.15}]
                draw::via via2 $xs $yt
                track_add $below $net $xs
            }

            lassign [dict get $terminals bulk] xb yb
            set net [dict get $device bulk]
            set yt [dict get $tracks $below $net]
            draw::wire metal2 0.2 $xb $yb $xb [expr {$yt - 0.15}]
            draw::via via2 $xb $yt
            track_add $below $net $xb

            # one gate net, or one for each gate
            set nets [dict get $device gate]
            set k 0
            foreach point [dict get $terminals gates] {
                set net [lindex $nets [expr {[llength $nets] > 1 ? $k : 0}]]
                lappend gates [list $net {*}$point]
                incr k
            }
            set x [expr {$x + 2 * $hw}]
        }
        set width [expr {max($width, $x)}]

        # gate channel
        set y [expr {$base + $height + $margin}]
        foreach net $top {
            dict set tracks $above $net $y
            set y [expr {$y + $pitch}]
        }
        foreach gate $gates {
            lassign $gate net xg yg
            set yt [dict get $tracks $above $net]
            draw::wire metal2 0.2 $xg $yg $xg [expr {$yt + 0.15}]
            draw::via via2 $xg $yt
            track_add $above $net $xg
        }
        set channel [expr {$channel + 2}]
    }
    set y [expr {$y + $margin}]

    # risers, each near the middle of its net's connections and clear of the others
    set used {}
    dict for {channel nets} $tracks {
        dict for {net yt} $nets {
            dict lappend used $net $yt
        }
    }
    set ports {}
    set taken {}
    dict for {net levels} $used {
        set external [expr {$net in $externals}]
        if {[llength $levels] < 2 && !$external} continue
        set xs {}
        dict for {key values} $points {
            if {[lindex $key 1] eq $net} {
                lappend xs {*}$values
            }
        }
        set xs [lsort -real $xs]
        set middle [lindex $xs [expr {[llength $xs] / 2}]]
        set slot [expr {int(round($middle / $pitch))}]
        for {set k 1} {$slot in $taken} {incr k} {
            incr slot [expr {$k % 2 ? $k : -$k}]
        }
        lappend taken $slot
        set xr [expr {$slot * $pitch + $pitch / 2.0}]
        set low [tcl::mathfunc::min {*}$levels]
        set high [expr {$external ? $y : [tcl::mathfunc::max {*}$levels] + 0.15}]
        draw::wire metal4 0.2 $xr [expr {$low - 0.15}] $xr $high
        foreach level $levels {
            draw::via via3 $xr $level
        }
        dict for {channel nets} $tracks {
            if {[dict exists $nets $net]} {
                track_add $channel $net $xr
            }
        }
        if {$external} {
            lappend ports $net $xr
        }
    }

    # tracks
    dict for {channel nets} $tracks {
        dict for {net yt} $nets {
            set xs [dict get $points [list $channel $net]]
            set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.15}]
            set x2 [expr {max([tcl::mathfunc::max {*}$xs] + 0.15, $x1 + 0.8)}]
            draw::wire metal3 0.2 $x1 $yt $x2 $yt
        }
    }
    foreach net $externals {
        if {![dict exists $ports $net]} {
            error "external net $net has no device in this part"
        }
    }
    set right [expr {([tcl::mathfunc::max {*}$taken] + 1) * $pitch}]
    set width [expr {max($width, $right)}]

    # side nets
    set edges {}
    foreach net $sides {
        set found 0
        dict for {channel nets} $tracks {
            if {[dict exists $nets $net]} {
                set yt [dict get $nets $net]
                set x1 [tcl::mathfunc::max {*}[dict get $points [list $channel $net]]]
                draw::wire metal3 0.2 $x1 $yt $width $yt
                lappend edges $net $yt
                incr found
            }
        }
        if {$found != 1} {
            error "side net $net must lie in exactly one channel"
        }
    }
    return [dict create height $y width $width ports $ports sides $edges]
}
