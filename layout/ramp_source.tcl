# the two ramp source devices (m1 of each ramp core), 116 fingers each, interdigitated in two
# rows so that both share one centroid: drains run p p n n in the first row and n n p p in
# the second
set source_width 5.0
set source_length 0.3
set source_fingers 116

proc source_draw {} {
    global source_width source_length source_fingers
    load ramp_source
    rows::begin
    foreach {row first second} {0 sourcep sourcen 1 sourcen sourcep} {
        set stripes {}
        for {set k 0} {$k <= $source_fingers} {incr k} {
            if {$k % 2 == 0} {
                lappend stripes vdd
            } elseif {(($k - 1) / 2) % 2 == 0} {
                lappend stripes $first
            } else {
                lappend stripes $second
            }
        }
        rows::row 2.0 [list [rows::fingers xsource$row p vbp vdd \
            [expr {$source_width * $source_fingers}] $source_length $source_fingers $stripes]]
    }
    return [rows::finish {vdd vbp sourcep sourcen}]
}
