# Ptap and ntap guard rings

proc twindle::guard_ring_defaults {} {
    return {kind ptap box <required> width 0.29 kit sky130A}
}

# The box is the ring's inner edge. Tap, li1 and metal1 all follow the ring.
# Contacts and mcons run along each side in one strip. The strips of the top
# and bottom sides run the full length, and those of the left and right sides
# stop licon.2 and mcon.2 short of them.
proc twindle::guard_ring {{given {}}} {
    set procname twindle::guard_ring
    set p [params $procname [guard_ring_defaults] $given]
    set kind [dict get $p kind]
    one_of $procname kind $kind {ptap ntap}
    lassign [box_nm $procname box [dict get $p box]] ix1 iy1 ix2 iy2
    set width [nm [dict get $p width] "$procname width"]

    set cont [rule_nm licon.1]
    set least [expr {$cont + 2 * [rule_nm licon.5a]}]
    at_least $procname width $width "licon.1 with licon.5a on both sides" $least

    set ox1 [expr {$ix1 - $width}]
    set oy1 [expr {$iy1 - $width}]
    set ox2 [expr {$ix2 + $width}]
    set oy2 [expr {$iy2 + $width}]
    set sides [list \
        [list $ox1 $oy1 $ox2 $iy1] \
        [list $ox1 $iy2 $ox2 $oy2] \
        [list $ox1 $iy1 $ix1 $iy2] \
        [list $ix2 $iy1 $ox2 $iy2]]

    # Contact strips
    set offset [expr {($width - $cont) / 2}]
    set offset [expr {$offset - $offset % 5}]
    set end [rule_nm licon.7]
    set gap [expr {max([rule_nm licon.2], [rule_nm mcon.2])}]
    set strips [list \
        [list [expr {$ox1 + $end}] [expr {$oy1 + $offset}] [expr {$ox2 - $end}] [expr {$oy1 + $offset + $cont}]] \
        [list [expr {$ox1 + $end}] [expr {$iy2 + $offset}] [expr {$ox2 - $end}] [expr {$iy2 + $offset + $cont}]]]
    set low [expr {$oy1 + $offset + $cont + $gap}]
    set high [expr {$iy2 + $offset - $gap}]
    if {$high - $low >= $cont} {
        lappend strips \
            [list [expr {$ox1 + $offset}] $low [expr {$ox1 + $offset + $cont}] $high] \
            [list [expr {$ix2 + $offset}] $low [expr {$ix2 + $offset + $cont}] $high]
    }

    set diff [expr {$kind eq "ptap" ? "psubdiff" : "nsubdiff"}]
    set cut [expr {$kind eq "ptap" ? "psubdiffcont" : "nsubdiffcont"}]
    set shapes {}
    if {$kind eq "ntap"} {
        set enclosure [rule_nm difftap.10]
        lappend shapes [list nwell [expr {$ox1 - $enclosure}] [expr {$oy1 - $enclosure}] \
            [expr {$ox2 + $enclosure}] [expr {$oy2 + $enclosure}]]
    }
    foreach side $sides {
        lappend shapes [concat $diff $side] [concat locali $side] [concat metal1 $side]
    }
    foreach strip $strips {
        lappend shapes [concat $cut $strip] [concat mcon $strip]
    }
    paint_all $shapes

    set side_out {}
    foreach side $sides {lappend side_out [to_um $side]}
    return [dict create kind $kind inner [to_um [list $ix1 $iy1 $ix2 $iy2]] \
        outer [to_um [list $ox1 $oy1 $ox2 $oy2]] sides $side_out]
}
