# Plain wires

proc twindle::wire_defaults {} {
    return {layer li1 box <required> kit sky130A}
}

proc twindle::wire {{given {}}} {
    set procname twindle::wire
    set p [params $procname [wire_defaults] $given]
    set layer [dict get $p layer]
    one_of $procname layer $layer {li1 metal1 metal2}
    lassign [box_nm $procname box [dict get $p box]] x1 y1 x2 y2
    set width_rule [dict get {li1 li.1 metal1 met1.1 metal2 met2.1} $layer]
    at_least $procname width [expr {min($x2 - $x1, $y2 - $y1)}] $width_rule
    set paint [expr {$layer eq "li1" ? "locali" : $layer}]
    paint_all [list [list $paint $x1 $y1 $x2 $y2]]
    return [dict create layer $layer box [to_um [list $x1 $y1 $x2 $y2]]]
}
