# Usage: tclsh benches/hysteresis.tcl ?-corners? ?-step V? ?-rate V_PER_S? > benches/hysteresis.sp
#        (-corners writes benches/hysteresis_corners.sp)

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl cells.tcl]
source [file join $root benches chain.tcl]

namespace eval hysteresis {
    variable step 0.0005
    variable rate 0.0005
}

# Name, output, inversion, port order and adjustability of each cell
proc hysteresis::cells {names} {
    set cells {}
    foreach cell $names {
        lassign [cell_table::sensitize $cell A] side inverting
        lappend cells [cell_table::short $cell] [lindex [dict keys [cell_table::outputs $cell]] 0] \
            $inverting [cell_table::ports $cell] [adjustable $cell]
    }
    return $cells
}

proc hysteresis::sources {rate} {
    return [list "Vsup vdd 0 {vdd}" "Vin in 0 PWL(0 0 {vdd / $rate} {vdd} {2 * vdd / $rate} 0)"]
}

# tran takes no parameters, so the supply reaches it through variables.
proc hysteresis::sweep_lines {step rate} {
    set point [format %g [expr {$step / $rate}]]
    set lines [list "op" "let supply = v(vdd)" "let half = v(vdd) / 2" "let turn = v(vdd) / $rate" "let stop = 2 * turn"]
    foreach name {supply half turn stop} {
        lappend lines "set $name = \"\$&$name\""
    }
    return [lappend lines "tran $point \$stop 0 $point"]
}

proc hysteresis::crossing_lines {node inverting} {
    return [list \
        "meas tran vtp_$node find v(in) when v($node) = \$half [expr {$inverting ? "fall" : "rise"}]=1 to=\$turn" \
        "meas tran vtm_$node find v(in) when v($node) = \$half [expr {$inverting ? "rise" : "fall"}]=1 td=\$turn"]
}

# A measure that fails leaves its vector as it was, so both start at -1 and
# found_NODE says whether the setting crossed both ways.
proc hysteresis::adjustable_crossing_lines {node inverting} {
    set lines [list "let vtp_$node = -1" "let vtm_$node = -1"]
    foreach line [crossing_lines $node $inverting] {
        lappend lines "$line > /dev/null"
    }
    return [lappend lines "let found_$node = (vtp_$node ge 0) * (vtm_$node ge 0)"]
}

# Node of one view of a cell (x extracted, s schematic), in a setting of its
# selects or without any
proc hysteresis::node {cell setting view} {
    return $cell[expr {$setting eq "" ? "" : "_$setting"}]_$view
}

# Settings and views of a cell in the order they are placed
proc hysteresis::views {adjustable} {
    set settings [expr {$adjustable ? [dict keys [select_settings]] : {""}}]
    set views {}
    foreach view {x s} {
        foreach setting $settings {
            lappend views $setting $view
        }
    }
    return $views
}

# A mismatch row reads only the extracted hysteresis, and of a cell with TU
# and TD only the setting with both low. That node is the first of each cell,
# and the sampled deck places no other.
proc hysteresis::sampled {cell adjustable} {
    lassign [views $adjustable] setting view
    return [node $cell $setting $view]
}

# Nodes that a part places, and those whose thresholds it can read. The
# corners deck receives the sampled deck's thresholds.
proc hysteresis::placed {cell adjustable part} {
    set sampled [sampled $cell $adjustable]
    set nodes {}
    foreach {setting view} [views $adjustable] {
        set node [node $cell $setting $view]
        if {($node eq $sampled) == ($part eq "sampled")} {lappend nodes $node}
    }
    return $nodes
}

proc hysteresis::readable {cell adjustable part} {
    if {$part eq "sampled"} {return [list [sampled $cell $adjustable]]}
    return [lmap {setting view} [views $adjustable] {node $cell $setting $view}]
}

# A figure is printed by the sampled deck when it reads the sampled node
# alone, and otherwise by the corners deck
proc hysteresis::printed_by {part nodes sampled} {
    set alone [expr {[llength [lsearch -all -inline -not -exact $nodes $sampled]] == 0}]
    expr {$alone == ($part eq "sampled")}
}

# Lines that set and print a figure while every listed setting crossed
proc hysteresis::guarded {nodes body} {
    set found [join [lmap node $nodes {string cat found_$node}] " * "]
    return [concat [list "if $found"] $body [list "end"]]
}

proc hysteresis::figure_lines {cell part} {
    set x ${cell}_x
    set s ${cell}_s
    if {$part eq "sampled"} {
        set lines [list "let hysteresis_$x = vtp_$x - vtm_$x" \
            "let ${cell}_vtp_mv = 1000 * vtp_$x" "let ${cell}_vtm_mv = 1000 * vtm_$x" \
            "let ${cell}_hyst_pct = 100 * hysteresis_$x / \$supply"]
        foreach figure {vtp_mv vtm_mv hyst_pct} {
            lappend lines "print ${cell}_$figure"
        }
        return $lines
    }
    return [concat [list "let hysteresis_$x = vtp_$x - vtm_$x" "let hysteresis_$s = vtp_$s - vtm_$s"] \
        [guarded [list $x] [list \
            "let ${cell}_hyst_vs_schematic_pct = 100 * (hysteresis_$x - hysteresis_$s) / hysteresis_$s" \
            "print ${cell}_hyst_vs_schematic_pct"]]]
}

proc hysteresis::adjustable_figure_lines {cell part} {
    set settings [dict keys [select_settings]]
    set sampled [sampled $cell 1]
    set placed [placed $cell 1 $part]
    set lines {}
    foreach node [readable $cell 1 $part] {
        if {$node in $placed} {
            lappend lines "if found_$node eq 0" "echo \"$node: a crossing was not found\"" "end"
        }
        lappend lines "let hysteresis_$node = vtp_$node - vtm_$node"
    }

    # Each figure with the nodes it reads
    set figures {}
    set compared {}
    foreach setting $settings {
        set x ${cell}_${setting}_x
        set s ${cell}_${setting}_s
        set figure ${cell}_$setting
        lappend figures [list $x] [list \
            "let ${figure}_vtp_mv = 1000 * vtp_$x" "print ${figure}_vtp_mv" \
            "let ${figure}_vtm_mv = 1000 * vtm_$x" "print ${figure}_vtm_mv"]
        lappend figures [list $x $s] [list \
            "let ${figure}_hyst_vs_schematic_pct = 100 * (hysteresis_$x - hysteresis_$s) / hysteresis_$s" \
            "print ${figure}_hyst_vs_schematic_pct"]
        lappend compared $x $s
    }

    # Narrowest hysteresis and the shift of each threshold
    lassign [lmap setting $settings {string cat ${cell}_${setting}_x}] both_low tu_high td_high
    lappend figures [list $both_low] [list \
        "let ${cell}_hyst_pct = 100 * hysteresis_$both_low / \$supply" "print ${cell}_hyst_pct"]
    lappend figures [list $both_low $tu_high] [list \
        "let ${cell}_vtp_shift_pct = 100 * (vtp_$tu_high - vtp_$both_low) / \$supply" "print ${cell}_vtp_shift_pct"]
    lappend figures [list $both_low $td_high] [list \
        "let ${cell}_vtm_shift_pct = 100 * (vtm_$both_low - vtm_$td_high) / \$supply" "print ${cell}_vtm_shift_pct"]

    # Largest comparison in magnitude, with its sign
    set worst ${cell}_hyst_vs_schematic_pct
    set body [list "let $worst = ${cell}_[lindex $settings 0]_hyst_vs_schematic_pct"]
    foreach setting [lrange $settings 1 end] {
        set figure ${cell}_${setting}_hyst_vs_schematic_pct
        lappend body "if abs($figure) gt abs($worst)" "let $worst = $figure" "end"
    }
    lappend figures $compared [lappend body "print $worst"]

    foreach {nodes body} $figures {
        if {[printed_by $part $nodes $sampled]} {
            lappend lines {*}[guarded $nodes $body]
        }
    }

    # The corners deck receives these through the runner
    if {$part eq "sampled"} {
        lappend lines {*}[guarded [list $sampled] [list "print vtp_$sampled" "print vtm_$sampled"]]
    }
    return $lines
}

# The sampled deck's thresholds as the corners deck receives them. One that
# never arrives stays at -1, which no crossing gives, so found_NODE is 0.
proc hysteresis::received_lines {nodes} {
    set lines {}
    foreach node $nodes {
        foreach kind {vtp vtm} {
            lappend lines ".param ${kind}_$node = -1" ".csparam ${kind}_$node = {${kind}_$node}"
        }
    }
    return $lines
}

proc hysteresis::found_lines {nodes} {
    lmap node $nodes {string cat "let found_$node = (vtp_$node ge 0) * (vtm_$node ge 0)"}
}

proc hysteresis::header {part cells step rate command} {
    set adjustable [expr {1 in [lmap {- - - - adjustable} $cells {set adjustable}]}]
    if {$part eq "sampled"} {
        set lines [list "* hysteresis: switching thresholds of the Schmitt trigger cells, extracted"]
    } else {
        set lines [list "* hysteresis_corners: switching thresholds of the Schmitt trigger cells' schematics and other settings"]
    }
    lappend lines \
        "* Generated by $command; do not edit" \
        "*" \
        "* The input rises from 0 V to the corner's supply and falls back at [expr {$rate * 1000}] mV/s," \
        "* with a time point at least every [expr {$step * 1000}] mV. Each output drives one inv_1" \
        "* input. vtp is the input at which the output crosses half the supply on the" \
        "* way up, and vtm the one on the way down. A crossing that is not found fails" \
        "* its measure, so the figures that use it are never printed." \
        "*" \
        "* The sweep is a transient because signoff runs ngspice with ngbehavior=hsa," \
        "* and in that mode dc solves every point from scratch, so a bistable cell lands" \
        "* on either branch and shows no hysteresis. At this rate the capacitor currents" \
        "* stay far below the gmin leak, so each time point is a DC solution that starts" \
        "* from the last one." \
        "*"
    if {$part eq "sampled"} {
        lappend lines \
            "* This deck holds only what the mismatch rows read: the extracted view of each" \
            "* cell, and of a cell with TU and TD the setting with both tied to VGND. The" \
            "* schematics and the other settings are in hysteresis_corners.sp, which" \
            "* benches/decks.tcl runs after this deck at the corners only. The thresholds" \
            "* printed here reach that deck as parameters, so it prints every figure that" \
            "* compares two views or two settings."
        if {$adjustable} {
            lappend lines \
                "*" \
                "* A cell with TU and TD gets its hyst_pct from the setting with both low" \
                "* (tu0_td0). If a crossing of that setting is not found, the setting is named" \
                "* and its figures are left out."
        }
    } else {
        lappend lines \
            "* benches/decks.tcl runs this deck after hysteresis.sp at the corners only," \
            "* because no mismatch row reads it. The extracted thresholds that hysteresis.sp" \
            "* measured arrive as parameters named as its vectors (vtp_schmittinv_1_x, for" \
            "* example). One that does not arrive stays at -1, and the figures that read it" \
            "* are left out."
        if {$adjustable} {
            lappend lines \
                "*" \
                "* A cell with TU and TD is placed once for each setting of the two, each tied" \
                "* to VGND or to the supply (tu1_td0 has TU high and TD low). vtp_shift is vtp" \
                "* with TU high less vtp with both low, and vtm_shift is vtm with both low less" \
                "* vtm with TD high, both in % of the supply, so each is positive when the" \
                "* select widens the hysteresis. The cell's hyst_vs_schematic is the one of" \
                "* largest magnitude over the four settings. A setting whose crossing is not" \
                "* found is named, and the figures that read it are left out."
        }
    }
    return $lines
}

# The sampled part writes hysteresis.sp, and the corners part hysteresis_corners.sp
proc hysteresis::deck {names includes step rate command part} {
    if {$part ni {sampled corners}} {
        error "hysteresis: no part '$part' (known: sampled, corners)"
    }
    set cells [hysteresis::cells $names]
    set lines [header $part $cells $step $rate $command]
    lappend lines ""
    foreach path $includes {
        lappend lines ".include \"$path\""
    }
    lappend lines "" {*}[sources $rate]

    # Thresholds from the sampled deck
    set received [lmap {cell - - - adjustable} $cells {sampled $cell $adjustable}]
    if {$part eq "corners"} {
        lappend lines "" {*}[received_lines $received]
    }

    # Cells and their loads
    set views {}
    foreach {cell output inverting order adjustable} $cells {
        foreach {setting view} [views $adjustable] {
            set node [node $cell $setting $view]
            if {$node ni [placed $cell $adjustable $part]} continue
            set subckt [expr {$view eq "x" ? "twindle__$cell" : "twindle__${cell}_sch"}]
            set nets [dict merge [supplies] [list A in $output $node]]
            set label [expr {$view eq "x" ? "extracted" : "schematic"}]
            if {$adjustable} {
                set nets [dict merge $nets [select_nets $setting]]
                append label ", $setting"
            }
            lappend lines "" "* $cell, $label, loaded by an inv_1" [instance $node $subckt $order $nets] \
                [instance ${node}_load twindle__inv_1 [cell_table::ports twindle__inv_1] \
                    [dict merge [supplies] [list A $node Y ${node}_load]]]
            lappend views $node $inverting $adjustable
        }
    }

    lappend lines "" ".control" {*}[sweep_lines $step $rate]
    foreach {node inverting adjustable} $views {
        if {$adjustable} {
            lappend lines {*}[adjustable_crossing_lines $node $inverting]
        } else {
            lappend lines {*}[crossing_lines $node $inverting]
        }
    }
    if {$part eq "corners"} {
        lappend lines {*}[found_lines $received]
    }
    foreach {cell - - - adjustable} $cells {
        if {$adjustable} {
            lappend lines {*}[adjustable_figure_lines $cell $part]
        } else {
            lappend lines {*}[figure_lines $cell $part]
        }
    }
    return [lappend lines ".endc" "" ".end"]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set step $hysteresis::step
    set rate $hysteresis::rate
    set part sampled

    # Corners deck, finer step or slower ramp
    set options {}
    foreach word $argv {
        if {$word eq "-corners"} {
            set part corners
        } else {
            lappend options $word
        }
    }
    if {[llength $options] % 2} {
        error "hysteresis: options come in pairs: $options"
    }
    foreach {option value} $options {
        switch -- $option {
            -step - -rate {
                set name [string range $option 1 end]
                if {![string is double -strict $value] || $value <= 0 || $value > [set $name]} {
                    error "hysteresis: $option = '$value' is not above 0 and at most [set $name]"
                }
                set $name $value
            }
            default {
                error "hysteresis: no option '$option' (known: -corners, -step, -rate)"
            }
        }
    }
    set command [join [concat tclsh benches/hysteresis.tcl $argv] " "]

    # Only the corners deck places schematics
    set names [cell_table::names schmitt]
    set includes {}
    if {$part eq "corners"} {
        set includes [lmap cell $names {string cat "\$ROOT/build/bench/${cell}_sch.spice"}]
    }
    puts [join [hysteresis::deck $names $includes $step $rate $command $part] \n]
}
