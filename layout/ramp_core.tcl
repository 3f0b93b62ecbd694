# devices as in cells/ramp_core.spice: name drain gate source bulk kind w l fingers
# the source device m1 is drawn with core n's in the shared ramp source
set ramp_devices {
    m2  drain  vbc   source vdd p 100 0.3  20
    m3  drain  on    ramp   vss n 30  0.13 6
    m4  drain  off   ramp   vdd p 20  0.13 4
    m5  drain  off   vss    vss n 4   0.13 2
    m6  ramp   rst   clear  vss n 20  0.13 10
    m13 clear  late  vss    vss n 20  0.13 10
    m14 early  rst   vdd    vdd p 1   0.13 1
    m15 early  rst   vss    vss n 0.5 0.13 1
    m16 late   early vdd    vdd p 4   0.13 2
    m17 late   early vss    vss n 2   0.13 1
    m7  mid    rst   vdd    vdd p 4   0.13 2
    m8  on     fire  mid    vdd p 4   0.13 2
    m9  on     rst   vss    vss n 1   0.13 1
    m10 on     fire  vss    vss n 1   0.13 1
    m11 off    on    vdd    vdd p 4   0.13 2
    m12 off    on    vss    vss n 2   0.13 1
}

set ramp_rows {
    {m6 m13 m3 m5 m15 m17 m9 m10 m12}
    {m2 m4 m14 m16 m7 m8 m11}
}
set ramp_gap 2.0

proc ramp_draw {} {
    global ramp_devices ramp_rows ramp_gap
    load ramp_core
    foreach {name d g s b kind w l nf} $ramp_devices {
        set spec($name) [rows::mos $name $kind $d $g $s $b $w $l $nf]
    }
    rows::begin
    foreach row $ramp_rows {
        set devices {}
        foreach name $row {
            lappend devices $spec($name)
        }
        rows::row $ramp_gap $devices
    }
    return [rows::finish {vdd vss vbc rst fire ramp source}]
}
