# plate switches of cells/trim_array.spice, one row for each group from the bottom: group,
# switch width and fingers; the unit capacitors are drawn in the shared capacitor array
set trim_groups {
    0 0.5 1
    1 1   1
    2 2   1
    3 4   2
    4 8   4
    h 0.5 1
}

# gate logic of every group: name drain gate source bulk kind w l fingers, with k for the group
set trim_logic {
    ia bark  bk     vdd     vdd p 0.5 0.13 1
    ib bark  bk     vss     vss n 0.5 0.13 1
    aa lowk  plate  vdd     vdd p 1   0.13 1
    ab lowk  bk     vdd     vdd p 1   0.13 1
    ac lowk  plate  stackk  vss n 1   0.13 1
    ad stackk bk    vss     vss n 1   0.13 1
    oa seriesk bark vdd     vdd p 2   0.13 1
    ob highk plateb seriesk vdd p 2   0.13 1
    oc highk plateb vss     vss n 0.5 0.13 1
    od highk bark   vss     vss n 0.5 0.13 1
}
set trim_gap 2.0

proc trim_draw {} {
    global trim_groups trim_logic trim_gap
    load trim_array
    rows::begin
    set externals {vdd vss vref plate plateb}
    set plates {}
    foreach {k w nf} $trim_groups {
        set bit [expr {$k eq "h" ? "half" : "b$k"}]
        lappend externals $bit
        lappend plates p$k
        set devices {}
        foreach {name d g s b kind wl l nl} $trim_logic {
            set map [list bk $bit bark bar$k lowk low$k stackk stack$k seriesk series$k highk high$k]
            lappend devices [rows::mos x$name$k $kind [string map $map $d] [string map $map $g] \
                [string map $map $s] $b $wl $l $nl]
        }
        lappend devices [rows::mos xsa$k n p$k high$k vref vss $w 0.13 $nf]
        lappend devices [rows::mos xsb$k n p$k low$k vss vss $w 0.13 $nf]
        rows::row $trim_gap $devices
    }

    # plates leave on their own row's track at the edge facing the array, so that no plate
    # runs past the other rows
    return [rows::finish $externals $plates]
}
