# Our benches against their own sensitivities

package require tcltest
namespace import ::tcltest::*
configure -verbose {pass body error}

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tests lib.tcl]
cd $root

# Each 0.4 V figure of min_supply must move by less than 5 mV when gmin
# drops from 1e-15 to 1e-16 S, or the leak and not the cells sets it
set study [file join build study]
set gmin16 [scratch_config [file join $study gmin16.toml] {options = "gmin=1e-15([^"]*)"} {options = "gmin=1e-16\1"}]
set base [scratch_config [file join $study base.toml]]

# Each run once, as several cases share the base runs
array set runs {}
proc simulate {config corner} {
    if {![info exists ::runs($config,$corner)]} {
        set ::runs($config,$corner) [bench_figures $config min_supply $corner]
    }
    return $::runs($config,$corner)
}

foreach corner {tt_025C_0v40 ss_025C_0v40} {
    test gmin-$corner "min_supply at $corner moves less than 5 mV with gmin 1e-16" -body {
        set reference [simulate $base $corner]
        set lower [simulate $gmin16 $corner]
        set moved {}
        dict for {name value} $reference {
            if {![string match *_mv $name]} continue
            if {![dict exists $lower $name]} {lappend moved "$name missing"; continue}
            if {abs([dict get $lower $name] - $value) >= 5} {
                lappend moved "$name $value -> [dict get $lower $name]"
            }
        }
        list [dict size $reference] $moved
    } -match glob -result {* {}}
}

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
    set figures [simulate $base ss_025C_0v40]
    list [dict size $figures] [differences [bench_figures $dc_reference(min_supply) min_supply ss_025C_0v40] $figures]
} -result {16 {}}

test staircase-kit_compare "kit_compare's staircase gives every supply figure of the dc sweep at ss_025C_0v40" -body {
    set dc [dict filter [bench_figures $dc_reference(kit_compare) kit_compare ss_025C_0v40] key *_supply_vs_kit_mv]
    set staircase [dict filter [bench_figures $base kit_compare ss_025C_0v40] key *_supply_vs_kit_mv]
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

# The generators' instance lines
source [file join $root benches chain.tcl]

test instance-order {ports come out in the cell's own order} -body {
    instance x1 twindle__nand2_1 {A B VGND VNB VPB VPWR Y} [dict merge [supplies] {A a B vdd Y y}]
} -result {Xx1 a vdd 0 0 vdd vdd y twindle__nand2_1}

test instance-missing {a port with no net} -body {
    list [catch {instance x1 twindle__inv_1 {A VGND VNB VPB VPWR Y} [supplies]} message] $message
} -match glob -result {1 {*port A has no net*}}

test chain-levels {an inverting chain alternates from a low input} -body {
    lassign [chain c twindle__inv_1 {A VGND VNB VPB VPWR Y} Y {} 0 0 1 3] lines checks
    list [llength $lines] $checks [holds {c_1 1 c_2 0}]
} -result {3 {c_1 1 c_2 0 c_3 1} {(v(c_1) ge 0.9 * v(vdd)) * (v(c_2) le 0.1 * v(vdd))}}

test sim-line-garbled {a figure that does not parse} -body {
    list [catch {sim_figures "min_supply tt: inv_1_mv=85, buf_1_mv=eighty" min_supply tt} message] $message
} -match glob -result {1 {*does not parse*}}

test sim-line-nan {a figure that reads nan} -body {
    list [catch {sim_figures "min_supply tt: inv_1_mv=nan" min_supply tt} message] $message
} -match glob -result {1 {*does not parse*}}

test sim-line-missing {no line for the corner} -body {
    list [catch {sim_figures "min_supply ss: inv_1_mv=85" min_supply tt} message] $message
} -match glob -result {1 {*no single line*}}

test sim-line-parsed {two figures read back in order} -body {
    sim_figures "row x\nmin_supply tt: inv_1_mv=85, inv_1_vs_schematic_mv=-5\n" min_supply tt
} -result {inv_1_mv 85 inv_1_vs_schematic_mv -5}

cleanupTests
