# The staircase supply of min_supply and kit_compare

package require tcltest
namespace import ::tcltest::*
configure -verbose {pass body error}

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tests lib.tcl]
source [file join $root benches chain.tcl]
cd $root

set study [file join build staircase]
set base [scratch_config [file join $study staircase_base.toml]]

# The staircase supply must give the figures of a dc sweep from the top in
# 5 mV steps, which solves every point afresh and takes about five times as long
foreach bench {min_supply kit_compare} {
    set deck [file join $study ${bench}_dc.sp]
    exec tclsh benches/$bench.tcl -sweep dc > $deck
    set dc_reference($bench) [scratch_config [file join $study ${bench}_dc.toml] \
        "deck = \"benches/$bench.sp\"" "deck = \"$deck\""]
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

# The figure of a node that holds its rail only above a known supply, read
# by the bench's own control lines from a plain ngspice run
proc lowest_of {limit vdd} {
    set deck [file join $::study lowest_[string map {. _} $limit]_$vdd.sp]
    lassign [staircase Vsup vdd [supply_levels]] source seconds
    set lines [list "* lowest: a node that holds above $limit V" ".param vdd = $vdd" $source \
        "Bnode node 0 V = v(vdd) > $limit ? v(vdd) : 0.85 * v(vdd)" "Rnode node 0 1meg" \
        ".control" "tran 1 $seconds" "linearize"]
    lappend lines {*}[lowest_lines node [holds {node 1}] vdd] "print lowest_node" ".endc" ".end"
    set channel [open $deck w]
    puts $channel [join $lines \n]
    close $channel
    catch {exec ngspice -b $deck 2>@1} output
    if {![regexp -line {^lowest_node\s*=\s*(\S+)} $output -> value]} {
        error "no figure in the run of $deck"
    }
    return [format %.4f $value]
}

test lowest-fine {a node that fails at 0.1 V and holds at 0.105 V} -body {
    lowest_of 0.1025 0.4
} -result 0.1050

test lowest-coarse {a node that fails at 0.7 V gets the next coarse level} -body {
    lowest_of 0.72 1.8
} -result 0.7500

test lowest-top {a node that fails at the corner's supply gets 5 mV above it} -body {
    lowest_of 1.85 1.8
} -result 1.8050

test lowest-never {a node that never fails gets the bottom level} -body {
    lowest_of 0 0.4
} -result 0.0200

test sweep-option {the reference form by name, and a sweep that does not exist} -body {
    list [sweep_option min_supply {-sweep dc}] [sweep_option min_supply {}] \
        [catch {sweep_option min_supply {-sweep nokit}} message] $message
} -result {dc staircase 1 {min_supply: usage: tclsh benches/min_supply.tcl ?-sweep staircase|dc?}}

cleanupTests
