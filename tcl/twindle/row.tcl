# Six-track row cells

# A plan dictionary overrides the row's own numbers, so a test can try a band
# that is 5 nm short without touching the library.
proc twindle::row_check {procname {plan {}}} {
    variable row
    array set value {}
    foreach name [array names row] {
        set value($name) [row_nm $name]
    }
    dict for {name given} $plan {
        if {![info exists value($name)]} {
            error "twindle: $procname row plan has no band '$name'"
        }
        set value($name) [nm $given "$procname row $name"]
    }
    set half_poly [expr {[rule_nm poly.2] / 2}]
    set checks [list \
        "n endcap to the rail line" [expr {$value(ndiff_bottom) - [rule_nm poly.8]}] "half of poly.2" $half_poly \
        "p endcap to the rail line" [expr {$value(height) - $value(pdiff_top) - [rule_nm poly.8]}] "half of poly.2" $half_poly \
        "gate contact to ndiff" [expr {$value(pcont_bottom) - $value(ndiff_top)}] licon.14 [rule_nm licon.14] \
        "gate contact to pdiff" [expr {$value(pdiff_bottom) - $value(pcont_top)}] "licon.9 with psdm.5a" [expr {[rule_nm licon.9] + [rule_nm psdm.5a]}] \
        "gate contact height" [expr {$value(pcont_top) - $value(pcont_bottom)}] licon.1 [rule_nm licon.1] \
        "psdm to gate contact" [expr {$value(psdm_bottom) - $value(pcont_top)}] licon.9 [rule_nm licon.9] \
        "psdm enclosure of pdiff" [expr {$value(pdiff_bottom) - $value(psdm_bottom)}] psdm.5a [rule_nm psdm.5a] \
        "nsdm enclosure of ndiff" [expr {$value(nsdm_top) - $value(ndiff_top)}] nsdm.5a [rule_nm nsdm.5a] \
        "ndiff to nwell" [expr {$value(nwell_bottom) - $value(ndiff_top)}] difftap.9 [rule_nm difftap.9] \
        "nwell enclosure of pdiff" [expr {$value(pdiff_bottom) - $value(nwell_bottom)}] difftap.8 [rule_nm difftap.8] \
        "n finger" [expr {$value(ndiff_top) - $value(ndiff_bottom)}] difftap.2 [rule_nm difftap.2] \
        "p finger" [expr {$value(pdiff_top) - $value(pdiff_bottom)}] difftap.2 [rule_nm difftap.2] \
        "npc enclosure of the gate contact" [expr {$value(pcont_bottom) - $value(npc_bottom)}] licon.15 [rule_nm licon.15] \
        "npc enclosure of the gate contact" [expr {$value(npc_top) - $value(pcont_top)}] licon.15 [rule_nm licon.15] \
        "npc to psdm" [expr {$value(psdm_bottom) - $value(npc_top)}] "psdm abutting npc" 0 \
        "rail strip across two rows" [expr {2 * $value(strip)}] nsdm.2 [rule_nm nsdm.2] \
        "ptap psdm to the rail strip" [expr {$value(ptap_bottom) - [rule_nm psdm.5a] - $value(strip)}] "psdm abutting nsdm" 0 \
        "ptap psdm to the cells' psdm" [expr {$value(psdm_bottom) - $value(ptap_bottom) - $value(tap_height) - [rule_nm psdm.5a]}] psdm.2 [rule_nm psdm.2] \
        "ntap nsdm to the cells' nsdm" [expr {$value(ntap_bottom) - [rule_nm nsdm.5a] - $value(nsdm_top)}] nsdm.2 [rule_nm nsdm.2] \
        "ntap nsdm to the rail strip" [expr {$value(height) - $value(strip) - $value(ntap_bottom) - $value(tap_height) - [rule_nm nsdm.5a]}] "nsdm abutting psdm" 0 \
        "ptap to nwell" [expr {$value(nwell_bottom) - $value(ptap_bottom) - $value(tap_height)}] difftap.11 [rule_nm difftap.11] \
        "nwell enclosure of ntap" [expr {$value(ntap_bottom) - $value(nwell_bottom)}] difftap.10 [rule_nm difftap.10] \
    ]
    foreach {what measured rulename limit} $checks {
        if {$measured < $limit} {
            error "twindle: $procname row plan gives $what [um $measured] um, below $rulename ([um $limit] um)"
        }
    }

    # Tracks and columns map onto themselves in both flips
    set span [expr {$value(height) - 2 * $value(met1_offset)}]
    if {$span % $value(met1_pitch) != 0} {
        error "twindle: $procname row plan puts the met1 tracks off their mirror image in a flipped row,\
            because height - 2 * met1_offset ([um $span] um) is not a whole number of met1_pitch ([um $value(met1_pitch)] um)"
    }
    foreach {what span} [list site $value(site) "2 * met2_offset" [expr {2 * $value(met2_offset)}]] {
        if {$span % $value(met2_pitch) != 0} {
            error "twindle: $procname row plan puts the met2 columns off their mirror image in a flipped cell,\
                because $what ([um $span] um) is not a whole number of met2_pitch ([um $value(met2_pitch)] um)"
        }
    }
}

proc twindle::row_cell_defaults {} {
    return {name <required> sites <required> implants logic class CORE kit sky130A}
}

proc twindle::row_cell {{given {}}} {
    variable row
    set procname twindle::row_cell
    set p [params $procname [row_cell_defaults] $given]
    set name [dict get $p name]
    set sites [dict get $p sites]
    whole $procname sites $sites
    one_of $procname implants [dict get $p implants] {logic tap}
    one_of $procname class [dict get $p class] {CORE {CORE WELLTAP}}
    if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $name]} {
        error "twindle: $procname name '$name' is not a cell name"
    }
    row_check $procname

    set width [expr {$sites * [row_nm site]}]
    set height [row_nm height]
    set half_rail [expr {[row_nm rail_width] / 2}]
    set half_li [row_nm rail_li_half]
    set overhang [row_nm nwell_overhang]

    # Rails and wells
    load $name
    set shapes {}
    foreach centre [list 0 $height] {
        lappend shapes [list metal1 0 [expr {$centre - $half_rail}] $width [expr {$centre + $half_rail}]]
        lappend shapes [list locali 0 [expr {$centre - $half_li}] $width [expr {$centre + $half_li}]]
        for {set site 0} {$site < $sites} {incr site} {
            set middle [expr {$site * [row_nm site] + [row_nm site] / 2}]
            lappend shapes [list mcon [expr {$middle - $half_li}] [expr {$centre - $half_li}] \
                [expr {$middle + $half_li}] [expr {$centre + $half_li}]]
        }
    }
    set nwell [list [expr {-$overhang}] [row_nm nwell_bottom] [expr {$width + $overhang}] [expr {$height + $overhang}]]
    lappend shapes [concat nwell $nwell]
    set pwell [list 0 0 $width [row_nm ndiff_bottom]]
    lappend shapes [concat pwell $pwell]
    paint_all $shapes

    # Implants run edge to edge through mask hints so that neighbours merge in
    # every flip, because Magic's own implants alone leave gaps under nsdm.2.
    # Along each rail line every cell carries the same implant, reaching a
    # strip past the line as the flipped row's does, so that no two rows meet
    # at a corner of unlike implants.
    set w [um $width]
    set strip [row_nm strip]
    set low [um [expr {-$strip}]]
    set high [um [expr {$height + $strip}]]
    if {[dict get $p implants] eq "logic"} {
        set nsdm [list [list 0 $low $w [um [row_nm nsdm_top]]]]
        set psdm [list [list 0 [um [row_nm psdm_bottom]] $w $high]]
        property MASKHINTS_NPC [hint [list 0 [um [row_nm npc_bottom]] $w [um [row_nm npc_top]]]]
    } else {
        # The ptap and ntap sit in islands of the other implant, between the
        # rail strips, and the islands run edge to edge so that taps abut.
        set enclosure [rule_nm psdm.5a]
        set ptap_low [expr {[row_nm ptap_bottom] - $enclosure}]
        set ptap_high [expr {[row_nm ptap_bottom] + [row_nm tap_height] + $enclosure}]
        set ntap_low [expr {[row_nm ntap_bottom] - $enclosure}]
        set ntap_high [expr {[row_nm ntap_bottom] + [row_nm tap_height] + $enclosure}]
        set nsdm [list [list 0 $low $w [um $strip]] [list 0 [um $ntap_low] $w [um $ntap_high]]]
        set psdm [list [list 0 [um $ptap_low] $w [um $ptap_high]] [list 0 [um [expr {$height - $strip}]] $w $high]]
    }
    property MASKHINTS_NSDM [hint {*}$nsdm]
    property MASKHINTS_PSDM [hint {*}$psdm]
    property FIXED_BBOX [hint [list 0 0 $w [um $height]]]
    property LEFclass [dict get $p class]
    property LEFsite twindle_6t
    property LEFsymmetry "X Y"

    # Supply pins
    set rails [dict create \
        VGND [to_um [list 0 [expr {-$half_rail}] $width $half_rail]] \
        VPWR [to_um [list 0 [expr {$height - $half_rail}] $width [expr {$height + $half_rail}]]]]
    pin [dict create name VGND layer metal1 box [dict get $rails VGND] direction inout use ground]
    pin [dict create name VPWR layer metal1 box [dict get $rails VPWR] direction inout use power]
    if {[dict get $p class] eq "CORE"} {
        pin [dict create name VNB layer pwell box [to_um $pwell] direction inout use ground]
        pin [dict create name VPB layer nwell box [to_um [list 0 [row_nm nwell_bottom] $width $height]] direction inout use power]
    }
    return [dict create name $name sites $sites bbox [list 0 0 $w [um $height]] \
        VGND [dict get $rails VGND] VPWR [dict get $rails VPWR]]
}

proc twindle::hint {args} {
    set out {}
    foreach box $args {
        foreach value $box {lappend out ${value}um}
    }
    return [join $out " "]
}

proc twindle::rail_tie_defaults {} {
    return {contact <required> rail <required> kit sky130A}
}

# Contact to rail in li1
proc twindle::rail_tie {{given {}}} {
    set procname twindle::rail_tie
    set p [params $procname [rail_tie_defaults] $given]
    set rail [dict get $p rail]
    one_of $procname rail $rail {VGND VPWR}
    lassign [box_nm $procname contact [dict get $p contact]] x1 y1 x2 y2
    set height [row_nm height]
    if {$rail eq "VGND"} {
        set box [list $x1 0 $x2 $y1]
    } else {
        set box [list $x1 $y2 $x2 $height]
    }
    if {[lindex $box 3] <= [lindex $box 1]} {
        error "twindle: $procname contact [dict get $p contact] does not lie inside the row, so it has no way to $rail"
    }
    return [wire [list layer li1 box [to_um $box]]]
}
