# Fingered MOS devices

namespace eval twindle {
    variable devices
    array set devices {
        nfet_01v8     {gate nfet diff ndiff contact ndc polarity n}
        pfet_01v8     {gate pfet diff pdiff contact pdc polarity p}
        pfet_01v8_hvt {gate pfethvt diff pdiff contact pdc polarity p}
    }
}

proc twindle::mos_defaults {} {
    return {device nfet_01v8 w 0.42 l 0.15 nf 1 x 0 y 0 gate top gate_y {} gate_x {} groups {}
        columns {} endcap_top 0.13 endcap_bottom 0.13 row 0 kit sky130A}
}

# A diffusion column is "-" (no contact, gates at poly spacing), "c" or a
# dictionary. Its keys are li (v or h, the direction in which li1 overlaps the
# contact), bottom and top (the contact's inset from the diffusion edges in
# um), width (of an inner column, wider than the rules need, with the contact
# centred unless at gives its left edge from the column's) and contact (0 for
# a wide column with no contact).
proc twindle::mos_column {procname index entry} {
    set column [dict create contact 1 li v bottom [rule_nm licon.5c] top [rule_nm licon.5c] width {} at {}]
    if {$entry eq "-"} {
        dict set column contact 0
        return $column
    }
    if {$entry eq "c"} {return $column}
    if {[catch {dict size $entry}]} {
        error "twindle: $procname column $index = '$entry' is not '-', 'c' or a dictionary"
    }
    dict for {key value} $entry {
        switch -- $key {
            contact {
                one_of $procname "column $index contact" $value {0 1}
                dict set column contact $value
            }
            li {
                one_of $procname "column $index li" $value {v h}
                dict set column li $value
            }
            bottom - top - width - at {
                dict set column $key [nm $value "$procname column $index $key"]
            }
            default {
                error "twindle: $procname column $index has no key '$key' (known: contact, li, bottom, top, width, at)"
            }
        }
    }
    return $column
}

proc twindle::mos {{given {}}} {
    variable devices
    set procname twindle::mos
    set p [params $procname [mos_defaults] $given]

    set device [dict get $p device]
    one_of $procname device $device [lsort [array names devices]]
    set kind $devices($device)
    set polarity [dict get $kind polarity]

    set w [nm [dict get $p w] "$procname w"]
    set l [nm [dict get $p l] "$procname l"]
    set x0 [nm [dict get $p x] "$procname x"]
    set y0 [nm [dict get $p y] "$procname y"]
    set nf [dict get $p nf]
    whole $procname nf $nf
    at_least $procname w $w difftap.2
    at_least $procname l $l poly.1a
    set gate_side [dict get $p gate]
    one_of $procname gate $gate_side {top bottom none}
    set row [dict get $p row]
    one_of $procname row $row {0 1}

    # Diffusion columns
    set entries [dict get $p columns]
    if {$entries eq ""} {set entries [lrepeat [expr {$nf + 1}] c]}
    if {[llength $entries] != $nf + 1} {
        error "twindle: $procname columns has [llength $entries] entries, and $nf fingers need [expr {$nf + 1}]"
    }
    set columns {}
    set index 0
    foreach entry $entries {
        set column [mos_column $procname $index $entry]
        if {[dict get $column at] ne "" && ($index == 0 || $index == $nf || ![dict get $column contact])} {
            error "twindle: $procname column $index takes at only as an inner column with a contact"
        }
        lappend columns $column
        incr index
    }

    set cont [rule_nm licon.1]
    set cont_gate [rule_nm licon.11]
    set y1 $y0
    set y2 [expr {$y0 + $w}]

    # Row bands
    if {$row} {
        row_check $procname

        # hvtp.4 keeps every pfet_01v8 gate 0.36 um from hvtp, and a
        # neighbour's gate can sit 0.135 um from the cell edge
        if {$device eq "pfet_01v8_hvt"} {
            error "twindle: $procname device pfet_01v8_hvt has no place in a row cell, because the row carries\
                no hvtp and hvtp.4 keeps its neighbours' pfet_01v8 gates [um [rule_nm hvtp.4]] um from any"
        }
        if {$polarity eq "n"} {
            set band_low [row_nm ndiff_bottom]
            set band_high [row_nm ndiff_top]
            set band_name "the row's n-device band"
        } else {
            set band_low [row_nm pdiff_bottom]
            set band_high [row_nm pdiff_top]
            set band_name "the row's p-device band"
        }
        if {$y1 < $band_low} {
            error "twindle: $procname y = [um $y1] um is below $band_name ([um $band_low] to [um $band_high] um)"
        }
        at_most $procname "finger top y + w" $y2 $band_name $band_high
    }

    # Column and gate x extents
    set x $x0
    set spans {}
    set gates {}
    for {set i 0} {$i <= $nf} {incr i} {
        set column [lindex $columns $i]
        set edge [expr {$i == 0 || $i == $nf}]
        if {[dict get $column contact]} {
            if {$edge} {
                set width [expr {$cont_gate + $cont + [rule_nm licon.5a]}]
                if {$width < [rule_nm poly.7]} {set width [rule_nm poly.7]}
            } else {
                set width [expr {2 * $cont_gate + $cont}]
                set wider [dict get $column width]
                if {$wider ne ""} {
                    at_least $procname "column $i width" $wider "licon.11 on both sides of licon.1" $width
                    set width $wider
                }
            }
        } else {
            set width [expr {$edge ? [rule_nm poly.7] : [rule_nm poly.2]}]
            set wider [dict get $column width]
            if {$wider ne "" && !$edge} {
                at_least $procname "column $i width" $wider poly.2 $width
                set width $wider
            }
        }
        lappend spans [list $x [expr {$x + $width}]]
        set x [expr {$x + $width}]
        if {$i < $nf} {
            lappend gates [list $x [expr {$x + $l}]]
            set x [expr {$x + $l}]
        }
    }
    set x2 $x

    set shapes {}
    lappend shapes [list [dict get $kind diff] $x0 $y1 $x2 $y2]

    # Contacts and their li1
    set column_out {}
    for {set i 0} {$i <= $nf} {incr i} {
        set column [lindex $columns $i]
        lassign [lindex $spans $i] cx1 cx2
        if {![dict get $column contact]} {
            lappend column_out [dict create x [to_um [list $cx1 $cx2]] contact {} li {}]
            continue
        }
        set bottom [dict get $column bottom]
        set top [dict get $column top]
        at_least $procname "column $i bottom inset" $bottom licon.5c
        at_least $procname "column $i top inset" $top licon.5c
        set ky1 [expr {$y1 + $bottom}]
        set ky2 [expr {$y2 - $top}]
        at_least $procname "column $i contact height" [expr {$ky2 - $ky1}] licon.1
        if {$i == 0} {
            set kx1 [expr {$cx1 + [rule_nm licon.5a]}]
        } elseif {$i == $nf} {
            set kx1 [expr {$cx2 - [rule_nm licon.5a] - $cont}]
        } elseif {[dict get $column at] ne ""} {
            set at [dict get $column at]
            at_least $procname "column $i contact offset" $at licon.11
            at_least $procname "column $i width right of its contact" [expr {$cx2 - $cx1 - $at - $cont}] licon.11
            set kx1 [expr {$cx1 + $at}]
        } else {
            set kx1 [expr {$cx1 + ($cx2 - $cx1 - $cont) / 2}]
            set kx1 [expr {$kx1 - $kx1 % 5}]
        }
        set kx2 [expr {$kx1 + $cont}]
        lappend shapes [list [dict get $kind contact] $kx1 $ky1 $kx2 $ky2]
        set over [rule_nm li.5]
        if {[dict get $column li] eq "v"} {
            set li [list [expr {$kx1}] [expr {$ky1 - $over}] $kx2 [expr {$ky2 + $over}]]
        } else {
            set li [list [expr {$kx1 - $over}] $ky1 [expr {$kx2 + $over}] $ky2]
        }
        lappend shapes [concat locali $li]
        lappend column_out [dict create x [to_um [list $cx1 $cx2]] \
            contact [to_um [list $kx1 $ky1 $kx2 $ky2]] li [to_um $li]]
    }

    # Gate contacts
    if {$polarity eq "n"} {
        set gap [rule_nm licon.14]
        set gap_rule licon.14
    } else {
        set gap [expr {[rule_nm licon.9] + [rule_nm psdm.5a]}]
        set gap_rule "licon.9 with psdm.5a"
    }
    set poly_low [expr {$y1 - [nm [dict get $p endcap_bottom] "$procname endcap_bottom"]}]
    set poly_high [expr {$y2 + [nm [dict get $p endcap_top] "$procname endcap_top"]}]
    set group_out {}
    if {$gate_side ne "none"} {
        set gate_y [dict get $p gate_y]
        if {$gate_y eq "" && $row} {
            set gate_y [um [row_nm pcont_bottom]]
        }
        if {$gate_y eq ""} {
            if {$gate_side eq "top"} {
                set py1 [expr {$y2 + $gap}]
            } else {
                set py1 [expr {$y1 - $gap - $cont}]
            }
        } else {
            set py1 [nm $gate_y "$procname gate_y"]
        }
        set py2 [expr {$py1 + $cont}]
        if {$gate_side eq "top"} {
            at_least $procname "gate contact spacing to diffusion" [expr {$py1 - $y2}] $gap_rule $gap
        } else {
            at_least $procname "gate contact spacing to diffusion" [expr {$y1 - $py2}] $gap_rule $gap
        }

        # Gates of one group share a bar and its contacts. gate_x is a list of
        # positions with one group, and with more it maps each group to a list.
        set labels [dict get $p groups]
        if {$labels eq ""} {set labels [lrepeat $nf 0]}
        if {[llength $labels] != $nf} {
            error "twindle: $procname groups has [llength $labels] labels, and there are $nf gates"
        }
        set names [lsort -unique $labels]
        set given [dict get $p gate_x]
        if {[llength $names] > 1 && $given ne ""} {
            if {[catch {dict keys $given} keys] || [llength [lsort -unique [concat $keys $names]]] != [llength $names]} {
                error "twindle: $procname gate_x must map each gate group ([join $names {, }]) to its positions"
            }
        }
        set bars {}
        foreach name $names {
            set members {}
            for {set i 0} {$i < $nf} {incr i} {
                if {[lindex $labels $i] eq $name} {lappend members [lindex $gates $i]}
            }
            if {[llength $names] == 1} {
                set positions $given
            } elseif {[dict exists $given $name]} {
                set positions [dict get $given $name]
            } else {
                set positions {}
            }
            if {$positions eq ""} {
                foreach gate $members {
                    lassign $gate gx1 gx2
                    lappend positions [um [expr {($gx1 + $gx2) / 2 - $x0 - $cont / 2}]]
                }
            }
            set contacts {}
            set last ""
            foreach position [lsort -real $positions] {
                set kx1 [expr {$x0 + [nm $position "$procname gate_x"]}]
                if {$last ne "" && $kx1 - $last < [rule_nm licon.2]} {
                    error "twindle: $procname gate contacts at [um [expr {$last - $cont - $x0}]] and $position um are closer than licon.2 ([um [rule_nm licon.2]] um)"
                }
                set last [expr {$kx1 + $cont}]
                lappend contacts [list $kx1 $py1 [expr {$kx1 + $cont}] $py2]
            }
            set bx1 [lindex $members 0 0]
            set bx2 [lindex $members end 1]
            foreach contact $contacts {
                lassign $contact kx1 - kx2 -
                set bx1 [expr {min($bx1, $kx1 - [rule_nm licon.8])}]
                set bx2 [expr {max($bx2, $kx2 + [rule_nm licon.8])}]
            }
            set bar [list $bx1 [expr {$py1 - [rule_nm licon.8a]}] $bx2 [expr {$py2 + [rule_nm licon.8a]}]]
            set gate_li [list [lindex $contacts 0 0] [expr {$py1 - [rule_nm li.5]}] \
                [lindex $contacts end 2] [expr {$py2 + [rule_nm li.5]}]]
            lappend bars $name $bar $members
            lappend shapes [concat poly $bar] [concat locali $gate_li]
            foreach contact $contacts {
                lappend shapes [concat polycont $contact]
            }
            set contact_out {}
            foreach contact $contacts {lappend contact_out [to_um $contact]}
            dict set group_out $name [dict create gate_poly [to_um $bar] gate_li [to_um $gate_li] \
                gate_contacts $contact_out]
        }

        # Bar spacing between groups
        foreach {name bar members} $bars {
            foreach {other other_bar other_members} $bars {
                if {$other eq $name} continue
                set spans [list [list [lindex $other_bar 0] [lindex $other_bar 2]]]
                foreach span [concat $spans $other_members] {
                    lassign $span ox1 ox2
                    set gap_x [expr {max($ox1 - [lindex $bar 2], [lindex $bar 0] - $ox2)}]
                    if {$gap_x < [rule_nm poly.2]} {
                        error "twindle: $procname gate bar of group $name comes [um $gap_x] um from group $other, below poly.2 ([um [rule_nm poly.2]] um)"
                    }
                }
            }
        }
        if {$gate_side eq "top"} {
            set poly_high [expr {$py1 - [rule_nm licon.8a]}]
        } else {
            set poly_low [expr {$py2 + [rule_nm licon.8a]}]
        }
    }
    if {$gate_side ne "bottom"} {
        at_least $procname endcap_bottom [expr {$y1 - $poly_low}] poly.8
    }
    if {$gate_side ne "top"} {
        at_least $procname endcap_top [expr {$poly_high - $y2}] poly.8
    }

    # Gates are painted last so that they sit over the diffusion as transistors.
    set gate_out {}
    foreach gate $gates {
        lassign $gate gx1 gx2
        lappend shapes [list poly $gx1 $poly_low $gx2 $poly_high]
        lappend shapes [list [dict get $kind gate] $gx1 $y1 $gx2 $y2]
        lappend gate_out [to_um [list $gx1 $y1 $gx2 $y2]]
    }

    paint_all $shapes

    # Bounding box
    set bx1 $x0
    set by1 $poly_low
    set bx2 $x2
    set by2 $poly_high
    foreach shape $shapes {
        lassign $shape - sx1 sy1 sx2 sy2
        set bx1 [expr {min($bx1, $sx1)}]
        set by1 [expr {min($by1, $sy1)}]
        set bx2 [expr {max($bx2, $sx2)}]
        set by2 [expr {max($by2, $sy2)}]
    }
    set first [expr {$group_out eq "" ? {} : [lindex [dict values $group_out] 0]}]
    return [dict create \
        device $device \
        bbox [to_um [list $bx1 $by1 $bx2 $by2]] \
        diff [to_um [list $x0 $y1 $x2 $y2]] \
        gates $gate_out \
        columns $column_out \
        groups $group_out \
        gate_contacts [expr {$first eq "" ? "" : [dict get $first gate_contacts]}] \
        gate_poly [expr {$first eq "" ? "" : [dict get $first gate_poly]}] \
        gate_li [expr {$first eq "" ? "" : [dict get $first gate_li]}]]
}
