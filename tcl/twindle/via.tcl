# Via stacks

proc twindle::via_stack_defaults {} {
    return {bottom li1 top metal1 box <required> along {} area 1 kit sky130A}
}

# Every layer of the stack covers the box, li1 exactly. metal1 takes met1.4
# on every side and met1.5 along the longer side (or along x or y as given),
# which also serves via1. metal2 takes the rest of met2.5 along the same side.
# Both metals grow along that side until they meet their area rules, unless
# area is 0 for a via that lands on a wire long enough for them.
proc twindle::via_stack {{given {}}} {
    set procname twindle::via_stack
    set p [params $procname [via_stack_defaults] $given]
    set bottom [dict get $p bottom]
    one_of $procname bottom $bottom {li1 metal1}
    set top [dict get $p top]
    one_of $procname top $top {metal1 metal2}
    if {$bottom eq "metal1" && $top ne "metal2"} {
        error "twindle: $procname from metal1 must reach metal2"
    }
    lassign [box_nm $procname box [dict get $p box]] x1 y1 x2 y2
    set w [expr {$x2 - $x1}]
    set h [expr {$y2 - $y1}]
    at_least $procname width $w mcon.1
    at_least $procname height $h mcon.1
    set horizontal [expr {$w >= $h}]
    one_of $procname along [dict get $p along] {{} x y}
    if {[dict get $p along] ne ""} {set horizontal [expr {[dict get $p along] eq "x"}]}
    one_of $procname area [dict get $p area] {0 1}
    set area_rule [expr {[dict get $p area] ? "met1.6" : ""}]

    # Magic draws via1 as the cut with its met1 and met2 enclosure.
    set via_min [expr {[rule_nm via.1a] + 2 * [rule_nm via.4a]}]
    if {$top eq "metal2"} {
        at_least $procname width $w "via.1a with via.4a on both sides" $via_min
        at_least $procname height $h "via.1a with via.4a on both sides" $via_min
    }

    set metal1 [grow_to_area $x1 $y1 $x2 $y2 [rule_nm met1.4] [rule_nm met1.5] $horizontal $area_rule]
    set shapes [list [concat metal1 $metal1]]
    set result [dict create metal1 [to_um $metal1]]
    if {$bottom eq "li1"} {
        lappend shapes [list locali $x1 $y1 $x2 $y2] [list mcon $x1 $y1 $x2 $y2]
        dict set result li1 [to_um [list $x1 $y1 $x2 $y2]]
        dict set result mcon [to_um [list $x1 $y1 $x2 $y2]]
    }

    if {$top eq "metal2"} {
        set over [expr {[rule_nm met2.5] - [rule_nm met2.4]}]
        set metal2 [grow_to_area $x1 $y1 $x2 $y2 0 $over $horizontal [expr {[dict get $p area] ? "met2.6" : ""}]]
        lappend shapes [concat metal2 $metal2] [list via1 $x1 $y1 $x2 $y2]
        dict set result via1 [to_um [list $x1 $y1 $x2 $y2]]
        dict set result metal2 [to_um $metal2]
    }

    paint_all $shapes
    return $result
}

# Metal grown to area rule
proc twindle::grow_to_area {x1 y1 x2 y2 side end horizontal area_rule} {
    set least [expr {$area_rule eq "" ? 0 : round($twindle::rule($area_rule) * 1e6)}]
    if {$horizontal} {
        set across [expr {$y2 - $y1 + 2 * $side}]
        while {($x2 - $x1 + 2 * $end) * $across < $least} {incr end 5}
        return [list [expr {$x1 - $end}] [expr {$y1 - $side}] [expr {$x2 + $end}] [expr {$y2 + $side}]]
    }
    set across [expr {$x2 - $x1 + 2 * $side}]
    while {($y2 - $y1 + 2 * $end) * $across < $least} {incr end 5}
    return [list [expr {$x1 - $side}] [expr {$y1 - $end}] [expr {$x2 + $side}] [expr {$y2 + $end}]]
}
