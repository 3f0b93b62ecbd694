# devices as in cells/comparator.spice: name drain gate source bulk kind w l fingers
set comparator_devices {
    m1  tail    vbt     vdd     vdd   p 20  0.5  20
    m2  a       ramp    tail    tail  p 24  0.25 12
    m3  b       vin     tail    tail  p 24  0.25 12
    m4  tail2   vbt     vdd     vdd   p 16  0.5  16
    m5  up      b       tail2   tail2 p 4   0.2  2
    m6  down    a       tail2   tail2 p 4   0.2  2
    m7  up      up      vss     vss   n 2   0.4  1
    m8  down    down    vss     vss   n 2   0.4  1
    m9  up      rst     vss     vss   n 0.5 0.13 1
    m10 down    rst     vss     vss   n 0.5 0.13 1
    m11 mirror  up      vss     vss   n 4   0.4  1
    m12 trip    down    vss     vss   n 4   0.4  1
    m13 mirror  mirror  supply  vdd   p 2   0.2  1
    m14 trip    mirror  supply  vdd   p 2   0.2  1
    m15 supply  fire    vdd     vdd   p 2   0.13 1
    m16 trip    fire    vss     vss   n 0.3 0.13 1
    m17 release rst     vdd     vdd   p 0.5 0.13 1
    m18 release rst     vss     vss   n 0.3 0.13 1
    m19 trip    release vdd     vdd   p 1   0.13 1
    m20 fire    trip    vdd     vdd   p 4   0.13 1
    m21 fire    trip    vss     vss   n 0.3 0.13 1
    m22 fire    rst     vss     vss   n 1   0.13 1
}

# load resistors, rppd: name, end nets, bulk, w, l
set comparator_resistors {
    r1 a vss vss 1 30
    r2 b vss vss 1 30
}

# matched halves drawn as one device with a shared source: the order of their finger pairs
# (one letter a finger pair, a for the first device), or the two resistors side by side
set comparator_pairs {
    m23 {m2 m3 abbaabbaabba}
    m56 {m6 m5 ab}
    r12 {r2 r1}
}

# multi-finger devices whose sources join on their ring, away from the drains
set comparator_tied {m1 m23 m4 m56}

# rows from the bottom. A channel's tracks stand from the bottom up in the order their nets
# first appear, so trip is the top track of the second row's lower channel, next to its drains,
# and of the first row's upper channel just below it
set comparator_rows {
    {m7 m9 m8 m10 m18 m17 m15 m20 m21 m22}
    {m56 m11 m13 m12 m14 m16 m19}
    {r12 m4}
    {m23 m1}
}
set comparator_gap 2.0

# wider track pitch than the other parts, for less coupling on the internal nets
set comparator_pitch 0.7

proc comparator_draw {} {
    global comparator_devices comparator_resistors comparator_pairs comparator_tied
    global comparator_rows comparator_gap comparator_pitch
    load comparator
    foreach {name d g s b kind w l nf} $comparator_devices {
        set spec($name) [rows::mos $name $kind $d $g $s $b $w $l $nf]
        set table($name) [list $d $g $s $b $kind $w $l $nf]
    }
    foreach {name first second b w l} $comparator_resistors {
        set table($name) [list $first $second $b $w $l]
    }

    # interdigitated pairs: each finger pair has a drain stripe between two source stripes
    foreach {name pair} $comparator_pairs {
        lassign $pair one two order
        if {[string match r* $name]} {
            lassign $table($one) lower1 lower2 bulk w l
            lassign $table($two) upper1 upper2
            set spec($name) [rows::resistors $name $w $l [list $lower1 $lower2] \
                [list $upper1 $upper2] $bulk]
            continue
        }
        lassign $table($one) d1 g1 s b kind w l nf
        lassign $table($two) d2 g2
        set stripes [list $s]
        set gates {}
        foreach letter [split $order ""] {
            if {$letter eq "a"} {
                lappend stripes $d1 $s
                lappend gates $g1 $g1
            } else {
                lappend stripes $d2 $s
                lappend gates $g2 $g2
            }
        }
        set fingers [llength $gates]
        set spec($name) [rows::fingers $name $kind $gates $b [expr {2 * $w}] $l $fingers $stripes]
    }

    # sources on the ring where they are the bulk too
    foreach name $comparator_tied {
        dict set spec($name) tied 1
    }

    rows::begin
    foreach row $comparator_rows {
        set devices {}
        foreach name $row {
            lappend devices $spec($name)
        }
        rows::row $comparator_gap $devices
    }
    set pitch $::draw::pitch
    set ::draw::pitch $comparator_pitch
    set part [rows::finish {vdd vss vbt ramp vin rst fire}]
    set ::draw::pitch $pitch
    return $part
}
