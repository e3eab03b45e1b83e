# Substrate and well taps

proc twindle::tap_defaults {} {
    return {kind ptap x 0 y 0 w 0.19 h 0.41 kit sky130A}
}

proc twindle::tap {{given {}}} {
    set procname twindle::tap
    set p [params $procname [tap_defaults] $given]
    set kind [dict get $p kind]
    one_of $procname kind $kind {ptap ntap}
    set x1 [nm [dict get $p x] "$procname x"]
    set y1 [nm [dict get $p y] "$procname y"]
    set w [nm [dict get $p w] "$procname w"]
    set h [nm [dict get $p h] "$procname h"]
    set x2 [expr {$x1 + $w}]
    set y2 [expr {$y1 + $h}]
    set cont [rule_nm licon.1]
    set enclosure [rule_nm licon.7]
    set area_rule [expr {$kind eq "ptap" ? "psd.10b" : "nsd.10b"}]

    # Contact along the longer side
    set long [expr {max($w, $h)}]
    set short [expr {min($w, $h)}]
    at_least $procname "short side" $short licon.1
    at_least $procname "long side" $long "licon.1 with licon.7 at both ends" [expr {$cont + 2 * $enclosure}]
    set area [expr {$w * $h}]
    set least [expr {round($twindle::rule($area_rule) * 1e6)}]
    if {$area < $least} {
        error [format "twindle: %s area = %.5f um2 is below %s (%.5f um2)" $procname [expr {$area / 1e6}] $area_rule $twindle::rule($area_rule)]
    }

    set over [rule_nm li.5]
    if {$h >= $w} {
        set kx1 [expr {$x1 + ($w - $cont) / 2}]
        set kx1 [expr {$kx1 - $kx1 % 5}]
        set contact [list $kx1 [expr {$y1 + $enclosure}] [expr {$kx1 + $cont}] [expr {$y2 - $enclosure}]]
        set li [list $kx1 [expr {$y1 + $enclosure - $over}] [expr {$kx1 + $cont}] [expr {$y2 - $enclosure + $over}]]
    } else {
        set ky1 [expr {$y1 + ($h - $cont) / 2}]
        set ky1 [expr {$ky1 - $ky1 % 5}]
        set contact [list [expr {$x1 + $enclosure}] $ky1 [expr {$x2 - $enclosure}] [expr {$ky1 + $cont}]]
        set li [list [expr {$x1 + $enclosure - $over}] $ky1 [expr {$x2 - $enclosure + $over}] [expr {$ky1 + $cont}]]
    }

    set diff [expr {$kind eq "ptap" ? "psubdiff" : "nsubdiff"}]
    set cut [expr {$kind eq "ptap" ? "psubdiffcont" : "nsubdiffcont"}]
    paint_all [list [list $diff $x1 $y1 $x2 $y2] [concat $cut $contact] [concat locali $li]]
    return [dict create kind $kind bbox [to_um [list $x1 $y1 $x2 $y2]] \
        contact [to_um $contact] li [to_um $li]]
}
