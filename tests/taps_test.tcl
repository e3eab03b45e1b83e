# Tap placement and tap reach

package require tcltest
namespace import ::tcltest::*
configure -verbose {pass body error}

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tests lib.tcl]
source [file join $root block taps.tcl]

set cases [file join $root tests cases]
set scratch [file join $root build taps_test]
file mkdir $scratch

set techlef [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd techlef sky130_fd_sc_hd__nom.tlef]
set openroad_seconds 120

# Floorplan of twelve rows on a core of the given number of sites, then the
# tap step, written to a DEF of its own
proc tapped_core {name sites tap_command} {
    set def [file join $::scratch $name.def]
    set script [file join $::scratch $name.tcl]
    file delete $def
    set channel [open $script w]
    puts $channel "# Written by tests/taps_test.tcl"
    puts $channel [list source [file join $::root block taps.tcl]]
    puts $channel [list read_lef $::techlef]
    foreach lef [list lef/twindle_6t.lef build/lef/twindle__tap_1.lef build/lef/twindle__inv_1.lef] {
        puts $channel [list read_lef [file join $::root $lef]]
    }
    puts $channel [list read_verilog [file join $::cases taps_core.v]]
    puts $channel "link_design taps_core"
    set width [expr {$sites * 0.46}]
    set height [expr {12 * 2.04}]
    puts $channel [list initialize_floorplan -site twindle_6t \
        -die_area [list 0 0 [expr {$width + 8.28}] [expr {$height + 8.16}]] \
        -core_area [list 4.14 4.08 [expr {$width + 4.14}] [expr {$height + 4.08}]]]
    puts $channel $tap_command
    puts $channel [list write_def $def]
    close $channel

    set log [file join $::scratch $name.txt]
    if {[catch {exec timeout $::openroad_seconds openroad -exit -no_init $script > $log 2>@1} message]} {
        error "openroad failed on $name ($message); see $log"
    }
    return $def
}

proc check {def} {
    taps::check_def $def twindle__tap_1 0.92 2.04 14
}

# Largest start-to-start spacing of the taps within a row, in um
proc widest_spacing {def} {
    set text [taps::read_def $def]
    set units [dict get $text units]
    set starts [dict create]
    foreach component [dict get $text components] {
        lassign $component name master placement
        if {$master ne "twindle__tap_1"} continue
        lassign $placement x y
        dict lappend starts $y $x
    }
    set widest 0
    dict for {y row} $starts {
        set row [lsort -integer $row]
        foreach left [lrange $row 0 end-1] right [lrange $row 1 end] {
            set widest [expr {max($widest, $right - $left)}]
        }
    }
    return [expr {double($widest) / $units}]
}

proc summary {report} {
    list [dict get $report rows] [dict get $report taps] [dict get $report problems]
}

# Placement on narrow and wide cores
test place-narrow {a core 20.24 um wide: a tap in each of the 12 rows and none left bare} -body {
    set def [tapped_core narrow 44 {taps::place twindle__tap_1 14}]
    set report [check $def]
    list {*}[summary $report] [expr {[dict get $report worst] <= 14}] [expr {[widest_spacing $def] <= 28}]
} -result {12 18 {} 1 1}

test place-very-narrow {a core 9.2 um wide, narrower than the stagger: one tap a row} -body {
    set report [check [tapped_core very_narrow 20 {taps::place twindle__tap_1 14}]]
    list {*}[summary $report] [expr {[dict get $report worst] <= 14}]
} -result {12 12 {} 1}

test place-wide {a core 100.28 um wide: taps at most 28 um apart and an end tap where needed} -body {
    set def [tapped_core wide 218 {taps::place twindle__tap_1 14}]
    set report [check $def]
    list {*}[summary $report] [expr {[dict get $report worst] <= 14}] [expr {[widest_spacing $def] <= 28}]
} -result {12 54 {} 1 1}

test place-no-master {a tap master that is not loaded} -body {
    list [catch {tapped_core no_master 44 {taps::place twindle__tap_9 14}} message] \
        [string match "*no master twindle__tap_9*" [read_text [file join $::scratch no_master.txt]]]
} -result {1 1}

# OpenROAD's own checkerboard, kept to show what the check catches
test tapcell-narrow {tapcell -distance 14 on the narrow core leaves rows bare} -body {
    set problems [dict get [check [tapped_core tapcell_narrow 44 \
        {tapcell -distance 14 -tapcell_master twindle__tap_1}]] problems]
    expr {[llength [lsearch -all $problems "* has no tap"]] > 0}
} -result 1

# The routed block
test routed-block {every row of the routed block has a tap within 14 um} -body {
    set report [check [file join $root build block 6_final.def]]
    list [dict get $report problems] [expr {[dict get $report worst] <= 14}]
} -result {{} 1}

# Limits
test limit-at {14.000 um at the start and between taps passes} -body {
    set report [check [file join $cases taps_limit_def.txt]]
    list {*}[summary $report] [dict get $report worst]
} -result {1 2 {} 14.0}

test limit-past-start {a row start 14.005 um from the first tap} -body {
    summary [check [file join $cases taps_past_start_def.txt]]
} -result {1 2 {{ROW_0: a point of its n-well lies 14.005 um from the nearest tap, above 14 um} {ROW_0: a point of its p-well lies 14.005 um from the nearest tap, above 14 um}}}

test limit-past-middle {taps 28.010 um apart} -body {
    summary [check [file join $cases taps_past_middle_def.txt]]
} -result {1 2 {{ROW_0: a point of its n-well lies 14.005 um from the nearest tap, above 14 um} {ROW_0: a point of its p-well lies 14.005 um from the nearest tap, above 14 um}}}

test limit-past-end {a row end 14.005 um from the last tap} -body {
    summary [check [file join $cases taps_past_end_def.txt]]
} -result {1 2 {{ROW_0: a point of its n-well lies 14.005 um from the nearest tap, above 14 um} {ROW_0: a point of its p-well lies 14.005 um from the nearest tap, above 14 um}}}

# Wells shared between rows
test shared-wells {a neighbour's tap counts only for the well that row shares} -body {
    summary [check [file join $cases taps_shared_def.txt]]
} -result {3 3 {{ROW_0: a point of its p-well lies 26.680 um from the nearest tap, above 14 um} {ROW_2: a point of its n-well lies 26.680 um from the nearest tap, above 14 um}}}

test bare-row {a row without a tap fails though its neighbour's tap reaches it} -body {
    summary [check [file join $cases taps_bare_row_def.txt]]
} -result {2 1 {{ROW_1 has no tap}}}

test no-taps {a DEF without taps} -body {
    summary [check [file join $cases taps_none_def.txt]]
} -match glob -result {1 0 {{*taps_none_def.txt places no twindle__tap_1} {ROW_0 has no tap}}}

test misplaced {a flipped tap, an unplaced tap and a tap off the rows} -body {
    summary [check [file join $cases taps_misplaced_def.txt]]
} -result {1 3 {{TAP_0_0 is FS in ROW_0, which is N} {TAP_0_1 is not placed} {TAP_0_2 at (0 2040) sits in no row}}}

# The worst row in both orders
test order {the worst point is found whichever order rows and taps are listed in} -body {
    set forward [check [file join $cases taps_order_def.txt]]
    set reversed [check [file join $cases taps_order_reversed_def.txt]]
    list [dict get $forward worst] [dict get $forward worst_row] [dict get $reversed worst] [dict get $reversed worst_row] \
        [dict get $forward problems] [dict get $reversed problems]
} -result {13.68 ROW_1 13.68 ROW_1 {} {}}

# Inputs the check cannot read
test def-missing {a DEF that is not there} -body {
    list [catch {check [file join $cases no_such_def.txt]} message] $message
} -match glob -result {1 {*cannot read*}}

test def-garbled-row {a ROW line that does not parse} -body {
    list [catch {check [file join $cases taps_garbled_row_def.txt]} message] $message
} -match glob -result {1 {*ROW line does not parse*}}

test def-garbled-placement {a tap placement that does not parse} -body {
    list [catch {check [file join $cases taps_garbled_placement_def.txt]} message] $message
} -match glob -result {1 {*placement of TAP_0_0 does not parse*}}

test def-no-units {a DEF without units} -body {
    list [catch {check [file join $cases taps_no_units_def.txt]} message] $message
} -match glob -result {1 {*no UNITS DISTANCE MICRONS*}}

test def-no-rows {a DEF without rows} -body {
    list [catch {check [file join $cases taps_no_rows_def.txt]} message] $message
} -match glob -result {1 {*no ROW lines*}}

test def-no-components {a DEF without COMPONENTS} -body {
    list [catch {check [file join $cases taps_no_components_def.txt]} message] $message
} -match glob -result {1 {*no COMPONENTS*}}

test def-short {a DEF that holds fewer components than it declares} -body {
    list [catch {check [file join $cases taps_short_def.txt]} message] $message
} -match glob -result {1 {*declares 3 components and holds 2*}}

cleanupTests
