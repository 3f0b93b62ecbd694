# devices as in cells/comparator.spice: name drain gate source bulk kind w l fingers
set comparator_devices {
    m1  tail    vbt     vdd     vdd   p 10   0.5  10
    m2  minus   ramp    tail    tail  p 6    0.2  3
    m3  plus    vin     tail    tail  p 6    0.2  3
    m4  minus   minus   vss     vss   n 1    0.15 1
    m5  plus    plus    vss     vss   n 1    0.15 1
    m6  minus   plus    vss     vss   n 0.25 0.15 1
    m7  plus    minus   vss     vss   n 0.25 0.15 1
    m8  plus    rst     vss     vss   n 1    0.13 1
    m9  trip    plus    vss     vss   n 1.3  0.15 1
    m10 mirror  minus   vss     vss   n 0.5  0.15 1
    m11 mirror  mirror  supply  vdd   p 0.5  0.13 1
    m12 trip    mirror  supply  vdd   p 1.3  0.13 1
    m19 supply  fire    vdd     vdd   p 2    0.13 1
    m20 release rst     vdd     vdd   p 0.5  0.13 1
    m21 release rst     vss     vss   n 0.3  0.13 1
    m22 trip    release vdd     vdd   p 0.5  0.13 1
    m13 sharp   trip    vdd     vdd   p 1    0.13 1
    m14 sharp   trip    vss     vss   n 0.3  0.13 1
    m15 fireb   sharp   vdd     vdd   p 0.5  0.13 1
    m16 fireb   sharp   vss     vss   n 1    0.13 1
    m17 fire    fireb   vdd     vdd   p 3    0.13 1
    m18 fire    fireb   vss     vss   n 0.5  0.13 1
}

# rows from the bottom, the pair and its loads side by side
set comparator_rows {
    {m6 m4 m5 m7 m8 m21 m9 m10 m14 m16 m18}
    {m1 m2 m3 m11 m12 m19 m20 m22 m13 m15 m17}
}
set comparator_gap 2.0

proc comparator_draw {} {
    global comparator_devices comparator_rows comparator_gap
    load comparator
    foreach {name d g s b kind w l nf} $comparator_devices {
        set spec($name) [rows::mos $name $kind $d $g $s $b $w $l $nf]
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
