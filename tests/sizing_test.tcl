# Readers and rules of the sizing study, without its simulations

package require tcltest
namespace import ::tcltest::*
configure -verbose {pass body error}

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tests lib.tcl]
source [file join $root benches study sizing.tcl]
cd $root

set cases [file join tests cases]
sizing::study

# Rows of supply, low_1, low_2, high_1 and high_2, whose levels are 1 0 0 1
set levels {1 0 0 1}
proc level_row {supply low} {
    list $supply [expr {0.95 * $supply}] $low 0.0 [expr {0.95 * $supply}]
}

# Printed figures

test printed-parsed {the copies of the measures, not the measures} -body {
    sizing::printed [read_text [file join $cases sizing_run.txt]] {out_vtp out_vtm}
} -result {out_vtp 2.373767e-01 out_vtm 1.506803e-01}

test printed-garbled {a figure that is no number} -body {
    failure {sizing::printed [read_text [file join $cases sizing_run_garbled.txt]] {out_vtp out_vtm}}
} -result {1 {sizing: out_vtm = 'nan' is not a number}}

test printed-missing {a measure that failed leaves its figure out} -body {
    failure {sizing::printed [read_text [file join $cases sizing_run_missing.txt]] {out_vtp out_vtm}}
} -result {1 {sizing: the run printed no out_vtm}}

test printed-twice {one figure printed twice} -body {
    failure {sizing::printed "out_vtp = 0.2\nout_vtp = 0.21\n" out_vtp}
} -result {1 {sizing: out_vtp is printed twice}}

# Level tables

set columns {v(vdd) v(low_1) v(low_2) v(high_1) v(high_2)}

test table-parsed {the levels of a staircase, scale column dropped} -body {
    lmap row [sizing::table [read_text [file join $cases sizing_levels.txt]] $columns] {lindex $row 0}
} -result {4.0000000e-01 2.1000000e-01 2.0500000e-01 2.0000000e-01}

test table-garbled {a value that is no number} -body {
    failure {sizing::table [read_text [file join $cases sizing_levels_garbled.txt]] $columns}
} -result {1 {sizing: table value '2.0520500e-0x' is not a number}}

test table-cut {a row cut short} -body {
    lindex [failure {sizing::table [read_text [file join $cases sizing_levels_cut.txt]] $columns}] 0
} -result 1

test table-columns {a table of other vectors} -body {
    failure {sizing::table [read_text [file join $cases sizing_levels.txt]] {v(vdd) v(low_1)}}
} -result {1 {sizing: table columns 'v(vdd) v(low_1) v(low_2) v(high_1) v(high_2)', expected 'v(vdd) v(low_1)'}}

test table-empty {a header and no rows} -body {
    failure {sizing::table " time v(vdd)\n" v(vdd)}
} -result {1 {sizing: the table has no rows}}

test levels-missing {a run that wrote no table} -body {
    set folder [file join build study sizing_test missing]
    file delete -force $folder
    file mkdir $folder
    lindex [failure {sizing::levels_of $folder {low_1 1}}] 0
} -result 1

# The lowest supply

test lowest-file {0.205 V is 10.01% off on low_2, 0.2 V holds, so 0.21 V} -body {
    sizing::lowest_supply [sizing::table [read_text [file join $cases sizing_levels.txt]] $columns] $levels
} -result 0.21

test lowest-just-past {a stage 0.01% past the line fails its level} -body {
    sizing::lowest_supply [list [level_row 0.3 0.0] [level_row 0.2 0.02002] [level_row 0.195 0.0]] $levels
} -result 0.3

test lowest-just-inside {a stage 0.01% inside the line holds} -body {
    sizing::lowest_supply [list [level_row 0.3 0.0] [level_row 0.2 0.01998] [level_row 0.195 0.0]] $levels
} -result 0.195

test lowest-high-side {a high stage 10.01% below its rail fails} -body {
    sizing::lowest_supply [list {0.3 0.29 0.0 0.0 0.29} {0.2 0.17998 0.0 0.0 0.19} {0.195 0.19 0.0 0.0 0.19}] $levels
} -result 0.3

test lowest-never {a chain that never fails gets the lowest level} -body {
    sizing::lowest_supply [list [level_row 0.3 0.0] [level_row 0.2 0.0] [level_row 0.02 0.0]] $levels
} -result 0.02

test lowest-top {a chain that fails at the top gets 5 mV above it} -body {
    sizing::lowest_supply [list [level_row 0.4 0.2] [level_row 0.2 0.1]] $levels
} -result 0.405

test lowest-repeated-top {levels clipped at the corner's supply repeat it} -body {
    sizing::lowest_supply [list [level_row 0.4 0.0] [level_row 0.4 0.0] [level_row 0.25 0.03] [level_row 0.2 0.0]] $levels
} -result 0.4

# Spread

test spread-ascending {odd count, in order} -body {
    sizing::spread {7.4 12.1 26.9}
} -result {7.4 12.1 26.9}

test spread-descending {odd count, reversed} -body {
    sizing::spread {26.9 12.1 7.4}
} -result {7.4 12.1 26.9}

test spread-even-both-orders {even count, median between the middle two} -body {
    list [sizing::spread {100 150 120 175}] [sizing::spread {175 120 150 100}]
} -result {{100 135.0 175} {100 135.0 175}}

test spread-empty {no samples} -body {
    failure {sizing::spread {}}
} -result {1 {sizing: no values to spread}}

# Corners, models and netlists

test corner-cold {the fast corner's name carries -40 C and 1.95 V} -body {
    sizing::corner ff_n40C_1v95
} -result {name ff_n40C_1v95 process ff temp -40 vdd 1.95}

test corner-garbled {a corner name without a supply} -body {
    failure {sizing::corner tt_025C}
} -result {1 {sizing: corner 'tt_025C' does not parse}}

test models-mismatch {the switch is on in the mismatch decks and off elsewhere} -body {
    list [lsearch -inline [sizing::kit_models tt 1] {.param MC_MM_SWITCH=*}] \
        [lsearch -inline [sizing::kit_models tt 0] {.param MC_MM_SWITCH=*}]
} -result {{.param MC_MM_SWITCH=1} {.param MC_MM_SWITCH=0}}

test models-nokit {a section that the library does not have} -body {
    lindex [failure {sizing::kit_models nokit 0}] 0
} -result 1

# Today's candidates against the schematics and the cells' sizes

# Model, W, L and the two junctions as area and perimeter, drain and source
# in either order
proc device_key {model width length ad as pd ps} {
    list $model $width $length [lsort [list [list $ad $pd] [list $as $ps]]]
}

proc schematic_devices {path} {
    set devices {}
    set text [read_text $path]
    foreach {- model body} [regexp -all -inline {C \{sky130_fd_pr/(\w+)\.sym\}[^\{]*\{([^\}]*)\}} $text] {
        set fields [dict create ad - as - pd - ps -]
        foreach {- key value} [regexp -all -inline {(\w+)=(\S+)} $body] {dict set fields $key $value}
        lappend devices [device_key sky130_fd_pr__$model {*}[lmap key {W L ad as pd ps} {dict get $fields $key}]]
    }
    return [lsort $devices]
}

proc candidate_devices {name} {
    set devices {}
    foreach line [sizing::devices [dict get $sizing::candidates $name]] {
        set fields [regexp -all -inline {\S+} $line]
        set values [dict create]
        foreach {- key value} [regexp -all -inline {(\w+)=(\S+)} $line] {dict set values $key $value}
        lappend devices [device_key [lindex $fields 5] {*}[lmap key {W L ad as pd ps} {dict get $values $key}]]
    }
    return [lsort $devices]
}

# The drawn cells are the study's chosen candidates
foreach {candidate cell} {inv_c4 inv_1 nand2_p28 nand2_1 nor2_c4 nor2_1 schmittinv_cf schmittinv_1} {
    test today-$cell "$candidate has the devices and junctions of xschem/twindle__$cell.sch" -body {
        expr {[candidate_devices $candidate] eq [schematic_devices xschem/twindle__$cell.sch]}
    } -result 1
}

test junctions-xschem {inv_a takes xschem's default 0.29 um junctions, as the first inverter's schematic gave none} -body {
    lmap device [candidate_devices inv_a] {lindex $device 3}
} -result {{{0.1218 1.42} {0.1218 1.42}} {{0.1595 1.68} {0.1595 1.68}}}

foreach {candidate cell} {inv_c4 inv_1 nand2_p28 nand2_1 nor2_c4 nor2_1 schmittinv_cf schmittinv_1} {
    test sites-$cell "the site rule gives $candidate the width of twindle__$cell" -body {
        lassign [lef_size build/lef/twindle__$cell.lef] width
        expr {[sizing::sites [dict get $sizing::candidates $candidate]] == round($width / 0.46)}
    } -result 1
}

test sites-longer {L 0.25 on a two-gate row takes a fourth site} -body {
    lmap name {inv_c nand2_c nor2_c nand2_c15} {sizing::sites [dict get $sizing::candidates $name]}
} -result {3 4 4 3}

test island-garbled {an island that ends on a gate} -body {
    sizing::candidate broken inv inv_a hvt "" {N {n A 0.42 0.15}} {{VGND N}}
    failure {sizing::devices [dict get $sizing::candidates broken]}
} -cleanup {
    dict unset sizing::candidates broken
} -result {1 {sizing: broken: island 'VGND N' is not columns and gates in turn}}

cleanupTests
