# Usage: tclsh benches/hysteresis.tcl ?-step V? ?-rate V_PER_S? > benches/hysteresis.sp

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

proc hysteresis::figure_lines {cell} {
    set lines {}
    foreach view {x s} {
        lappend lines "let hysteresis_${cell}_$view = vtp_${cell}_$view - vtm_${cell}_$view"
    }
    lappend lines "let ${cell}_vtp_mv = 1000 * vtp_${cell}_x" "let ${cell}_vtm_mv = 1000 * vtm_${cell}_x" \
        "let ${cell}_hyst_pct = 100 * hysteresis_${cell}_x / \$supply" \
        "let ${cell}_hyst_vs_schematic_pct = 100 * (hysteresis_${cell}_x - hysteresis_${cell}_s) / hysteresis_${cell}_s"
    foreach figure {vtp_mv vtm_mv hyst_pct hyst_vs_schematic_pct} {
        lappend lines "print ${cell}_$figure"
    }
    return $lines
}

# Lines that set and print a figure while every listed setting crossed
proc hysteresis::guarded {nodes body} {
    set found [join [lmap node $nodes {string cat found_$node}] " * "]
    return [concat [list "if $found"] $body [list "end"]]
}

proc hysteresis::adjustable_figure_lines {cell} {
    set settings [dict keys [select_settings]]
    set lines {}
    foreach setting $settings {
        foreach view {x s} {
            set node ${cell}_${setting}_$view
            lappend lines "if found_$node eq 0" "echo \"$node: a crossing was not found\"" "end" \
                "let hysteresis_$node = vtp_$node - vtm_$node"
        }
    }

    # Thresholds and schematic comparison of each setting
    set compared {}
    foreach setting $settings {
        set x ${cell}_${setting}_x
        set s ${cell}_${setting}_s
        set figure ${cell}_$setting
        lappend lines {*}[guarded [list $x] [list \
            "let ${figure}_vtp_mv = 1000 * vtp_$x" "print ${figure}_vtp_mv" \
            "let ${figure}_vtm_mv = 1000 * vtm_$x" "print ${figure}_vtm_mv"]]
        lappend lines {*}[guarded [list $x $s] [list \
            "let ${figure}_hyst_vs_schematic_pct = 100 * (hysteresis_$x - hysteresis_$s) / hysteresis_$s" \
            "print ${figure}_hyst_vs_schematic_pct"]]
        lappend compared $x $s
    }

    # Narrowest hysteresis and the shift of each threshold
    lassign [lmap setting $settings {string cat ${cell}_${setting}_x}] both_low tu_high td_high
    lappend lines {*}[guarded [list $both_low] [list \
        "let ${cell}_hyst_pct = 100 * hysteresis_$both_low / \$supply" "print ${cell}_hyst_pct"]]
    lappend lines {*}[guarded [list $both_low $tu_high] [list \
        "let ${cell}_vtp_shift_pct = 100 * (vtp_$tu_high - vtp_$both_low) / \$supply" "print ${cell}_vtp_shift_pct"]]
    lappend lines {*}[guarded [list $both_low $td_high] [list \
        "let ${cell}_vtm_shift_pct = 100 * (vtm_$both_low - vtm_$td_high) / \$supply" "print ${cell}_vtm_shift_pct"]]

    # Largest comparison in magnitude, with its sign
    set worst ${cell}_hyst_vs_schematic_pct
    set body [list "let $worst = ${cell}_[lindex $settings 0]_hyst_vs_schematic_pct"]
    foreach setting [lrange $settings 1 end] {
        set figure ${cell}_${setting}_hyst_vs_schematic_pct
        lappend body "if abs($figure) gt abs($worst)" "let $worst = $figure" "end"
    }
    lappend body "print $worst"
    return [concat $lines [guarded $compared $body]]
}

proc hysteresis::deck {names includes step rate command} {
    set cells [hysteresis::cells $names]
    set lines [list \
        "* hysteresis: switching thresholds of the Schmitt trigger cells, extracted and schematic" \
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
        "* from the last one."]
    if {1 in [lmap {- - - - adjustable} $cells {set adjustable}]} {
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
    lappend lines ""
    foreach path $includes {
        lappend lines ".include \"$path\""
    }
    lappend lines "" {*}[sources $rate]

    # Cells and their loads
    set views {}
    foreach {cell output inverting order adjustable} $cells {
        set settings [expr {$adjustable ? [dict keys [select_settings]] : {""}}]
        foreach view {x s} subckt [list twindle__$cell twindle__${cell}_sch] {
            foreach setting $settings {
                set node ${cell}[expr {$setting eq "" ? "" : "_$setting"}]_$view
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
    }

    lappend lines "" ".control" {*}[sweep_lines $step $rate]
    foreach {node inverting adjustable} $views {
        if {$adjustable} {
            lappend lines {*}[adjustable_crossing_lines $node $inverting]
        } else {
            lappend lines {*}[crossing_lines $node $inverting]
        }
    }
    foreach {cell - - - adjustable} $cells {
        if {$adjustable} {
            lappend lines {*}[adjustable_figure_lines $cell]
        } else {
            lappend lines {*}[figure_lines $cell]
        }
    }
    return [lappend lines ".endc" "" ".end"]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set step $hysteresis::step
    set rate $hysteresis::rate

    # Finer step or slower ramp
    if {[llength $argv] % 2} {
        error "hysteresis: options come in pairs: $argv"
    }
    foreach {option value} $argv {
        switch -- $option {
            -step - -rate {
                set name [string range $option 1 end]
                if {![string is double -strict $value] || $value <= 0 || $value > [set $name]} {
                    error "hysteresis: $option = '$value' is not above 0 and at most [set $name]"
                }
                set $name $value
            }
            default {
                error "hysteresis: no option '$option' (known: -step, -rate)"
            }
        }
    }
    set command [join [concat tclsh benches/hysteresis.tcl $argv] " "]

    set names [cell_table::names schmitt]
    set includes [lmap cell $names {string cat "\$ROOT/build/bench/${cell}_sch.spice"}]
    puts [join [hysteresis::deck $names $includes $step $rate $command] \n]
}
