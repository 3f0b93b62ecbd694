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
    m56 {m5 m6 ab}
    r12 {r2 r1}
}

# rows from the bottom
set comparator_rows {
    {m7 m9 m11 m12 m10 m8 m16 m21 m18}
    {m4 m56 m13 m14 m15 m19 m20 m17}
    {r12}
    {m1 m23}
}
set comparator_gap 2.0

proc comparator_draw {} {
    global comparator_devices comparator_resistors comparator_pairs comparator_rows comparator_gap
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

    rows::begin
    foreach row $comparator_rows {
        set devices {}
        foreach name $row {
            lappend devices $spec($name)
        }
        rows::row $comparator_gap $devices
    }
    return [rows::finish {vdd vss vbt ramp vin rst fire}]
}
