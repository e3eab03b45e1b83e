# The staircase supply of min_supply and kit_compare

package require tcltest
namespace import ::tcltest::*
configure -verbose {pass body error}

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tests lib.tcl]
source [file join $root benches chain.tcl]
cd $root

set study [file join build staircase]
set base [scratch_config [file join $study staircase_base.toml] [deck_pattern min_supply] {\1benches/min_supply.sp"}]

# The staircase supply must give the figures of a dc sweep over the same
# levels, which solves every point afresh and takes about five times as long
foreach bench {min_supply kit_compare} {
    set deck [file join $study ${bench}_dc.sp]
    exec tclsh benches/$bench.tcl -sweep dc > $deck
    set dc_reference($bench) [scratch_config [file join $study ${bench}_dc.toml] [deck_pattern $bench] "\\1$deck\""]
}

proc differences {reference staircase} {
    set out {}
    dict for {name value} $reference {
        if {![dict exists $staircase $name]} {
            lappend out "$name missing"
        } elseif {[dict get $staircase $name] != $value} {
            lappend out "$name $value -> [dict get $staircase $name]"
        }
    }
    dict for {name value} $staircase {
        if {![dict exists $reference $name]} {lappend out "$name only in the staircase"}
    }
    return $out
}

test staircase-min_supply "min_supply's staircase gives every figure of the dc sweep at ss_025C_0v40" -body {
    set figures [bench_figures $base min_supply ss_025C_0v40]
    list [dict size $figures] [differences [bench_figures $dc_reference(min_supply) min_supply ss_025C_0v40] $figures]
} -result {16 {}}

# The cells are nearest the limit at ss_100C_1v60, and there the reference
# takes about 150 s on one core
test staircase-min_supply-ss_100C_1v60 "min_supply's staircase gives every figure of the dc sweep at ss_100C_1v60" -body {
    set figures [bench_figures $base min_supply ss_100C_1v60]
    list [dict size $figures] [differences [bench_figures $dc_reference(min_supply) min_supply ss_100C_1v60] $figures]
} -result {16 {}}

test staircase-kit_compare "kit_compare's staircase gives every supply figure of the dc sweep at ss_025C_0v40" -body {
    set dc [dict filter [log_figures $dc_reference(kit_compare) kit_compare ss_025C_0v40] key *_supply_vs_kit_mv]
    set staircase [dict filter [log_figures $base kit_compare ss_025C_0v40] key *_supply_vs_kit_mv]
    list [dict size $dc] [differences $dc $staircase]
} -result {4 {}}

test differences-both-orders {a changed figure and a missing one, in both orders} -body {
    list [differences {a_mv 85 b_mv 90} {a_mv 85 b_mv 95}] [differences {a_mv 90 b_mv 85} {a_mv 95}] \
        [differences {a_mv 85} {a_mv 85 c_mv 20}]
} -result {{{b_mv 90 -> 95}} {{a_mv 90 -> 95} {b_mv missing}} {{c_mv only in the staircase}}}

test levels-coarse-then-fine {the staircase takes 50 mV steps to 0.5 V and 5 mV below} -body {
    set levels [supply_levels]
    list [lrange $levels 0 2] [lrange $levels 28 31] [lindex $levels end] [llength $levels]
} -result {{1.95 1.9 1.85} {0.55 0.5 0.495 0.49} 0.02 126}

test staircase-breakpoints {every level's flat ends on a whole second} -body {
    lassign [staircase Vsup vdd {0.5 0.495}] source seconds
    list $seconds [lrange [split $source \n] 0 5]
} -result {2 {{Vsup vdd 0 PWL(} {+ 0 {vdd}} {+ 0.5 {min(vdd, 0.5)}} {+ 1 {min(vdd, 0.5)}} {+ 1.5 {min(vdd, 0.495)}} {+ 2 {min(vdd, 0.495)}}}}

# The supply source and the analysis of either form
proc sweep_lines {form} {
    if {$form eq "staircase"} {
        lassign [staircase Vsup vdd [supply_levels]] source seconds
        return [list [list $source] [list "tran 1 $seconds" "linearize"]]
    }
    return [list [reference_source Bsup vdd level [supply_levels]] [reference_sweep vdd level [supply_levels]]]
}

# The figure of a node that holds its rail only above a known supply, read
# by the bench's own lines from a plain ngspice run in either form. It is the
# printed figure or "none", with the lines that name a chain that never held.
proc lowest_of {limit vdd {form staircase}} {
    set deck [file join $::study lowest_${form}_[string map {. _} $limit]_$vdd.sp]
    lassign [sweep_lines $form] source sweep
    set lines [list "* lowest: a node that holds above $limit V" ".param vdd = $vdd" {*}$source]
    lappend lines "Bnode node 0 V = v(vdd) > $limit ? v(vdd) : 0.85 * v(vdd)" "Rnode node 0 1meg" \
        ".control" {*}$sweep {*}[lowest_lines node [holds {node 1}] vdd] {*}[never_lines node] \
        {*}[figure_lines node_v lowest_node node] ".endc" ".end"
    write_lines $deck $lines
    set output [ngspice_output $deck]
    set figures [printed_figures $output]
    if {[dict size $figures] > 1 || ([dict size $figures] == 1 && ![dict exists $figures node_v])} {
        error "$deck printed [dict keys $figures]"
    }
    set figure none
    if {[dict exists $figures node_v]} {set figure [format %.4f [dict get $figures node_v]]}
    return [list $figure [never_held $output]]
}

proc never_held {text} {
    regexp -all -inline -line {^chain \w+ never held.*$} $text
}

foreach form {staircase reference} suffix {"" -reference} {
    test lowest-fine$suffix "$form: a node that fails at 0.1 V and holds at 0.105 V" -body {
        lowest_of 0.1025 0.4 $form
    } -result {0.1050 {}}

    test lowest-coarse$suffix "$form: a node that fails at 0.7 V gets the next coarse level" -body {
        lowest_of 0.72 1.8 $form
    } -result {0.7500 {}}

    test lowest-below-top$suffix "$form: a node that holds at the corner's supply alone gets it" -body {
        lowest_of 1.79 1.8 $form
    } -result {1.8000 {}}

    test lowest-top$suffix "$form: a node that fails at the corner's supply gets no figure" -body {
        lowest_of 1.8 1.8 $form
    } -result {none {{chain node never held, not even at the corner's supply}}}

    test lowest-above-top$suffix "$form: a node that fails at every level gets no figure" -body {
        lowest_of 1.85 1.8 $form
    } -result {none {{chain node never held, not even at the corner's supply}}}

    test lowest-never$suffix "$form: a node that never fails gets the bottom level" -body {
        lowest_of 0 0.4 $form
    } -result {0.0200 {}}
}

# min_supply's chains and figures around stand-ins, one with its output stuck
# at VGND and one ideal. Each cell has its extraction (x) and schematic (s).
set stand_ins {stuck_extracted stuck_inv_1 ideal_inv_1 stuck_schematic ideal_inv_1 stuck_inv_1
    unstuck ideal_inv_1 ideal_inv_1}

proc stand_in_run {form} {
    set deck [file join $::study stand_in_$form.sp]
    lassign [sweep_lines $form] source sweep
    set lines [list "* min_supply's lines around stand-ins" ".param vdd = 0.4" \
        ".include \"[file normalize tests/cases/stand_in_inverters.spice]\"" {*}$source]
    set checks {}
    foreach {name extracted schematic} $::stand_ins {
        foreach view {x s} subckt [list $extracted $schematic] {
            lassign [cell_chains $name $view $subckt {A VGND VNB VPB VPWR Y} Y {} 1 4] more expression
            lappend lines {*}$more
            lappend checks ${name}_$view $expression
        }
    }
    lappend lines ".control" {*}$sweep
    foreach {name expression} $checks {
        lappend lines {*}[lowest_lines $name $expression vdd]
    }
    foreach {name - -} $::stand_ins {
        lappend lines {*}[cell_figure_lines $name]
    }
    lappend lines ".endc" ".end"
    write_lines $deck $lines
    set output [ngspice_output $deck]
    return [list [dict map {name value} [printed_figures $output] {format %.1f $value}] [never_held $output]]
}

foreach form {staircase reference} {
    test stand-in-stuck-$form "$form: a stuck chain prints neither its cell's figure nor the comparison, and says so" -body {
        stand_in_run $form
    } -result {{stuck_schematic_mv 20.0 unstuck_mv 20.0 unstuck_vs_schematic_mv 0.0} {{chain stuck_extracted_x never held, not even at the corner's supply} {chain stuck_schematic_s never held, not even at the corner's supply}}}
}

test figures-garbled {a printed figure that is no number} -body {
    list [catch {printed_figures "a_mv = 20\nb_mv = nan\n"} message] $message
} -result {1 {b_mv = 'nan' is not a number}}

test figures-twice {a figure printed twice} -body {
    list [catch {printed_figures "a_mv = 20\na_mv = 25\n"} message] $message
} -result {1 {a_mv is printed twice}}

test figure-lines-both {a comparison waits for both of its chains} -body {
    figure_lines a_vs_schematic_mv "1000 * (lowest_a_x - lowest_a_s)" {a_x a_s}
} -result {{if held_a_x * held_a_s} {let a_vs_schematic_mv = 1000 * (lowest_a_x - lowest_a_s)} {print a_vs_schematic_mv} end}

test reference-source {the levels by index, eight a line, clipped at the corner's supply} -body {
    reference_source Bsup vdd level {1.95 1.9 1.85 1.8 1.75 1.7 1.65 1.6 1.55}
} -result {{Vlevel level 0 0} {Bsup vdd 0 V = min({vdd}, pwl(v(level),} {+ 0, 1.95, 1, 1.9, 2, 1.85, 3, 1.8, 4, 1.75, 5, 1.7, 6, 1.65, 7, 1.6,} {+ 8, 1.55))}}

test reference-sweep {the sweep ends at the last level} -body {
    lindex [reference_sweep vdd level [supply_levels]] end
} -result {dc Vlevel $first 125 1}

test sweep-option {the reference form by name, and a sweep that does not exist} -body {
    list [sweep_option min_supply {-sweep dc}] [sweep_option min_supply {}] \
        [catch {sweep_option min_supply {-sweep nokit}} message] $message
} -result {dc staircase 1 {min_supply: usage: tclsh benches/min_supply.tcl ?-sweep staircase|dc?}}

cleanupTests
