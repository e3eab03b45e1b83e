# Routed block tests

package require tcltest
namespace import ::tcltest::*
configure -verbose {pass body error}

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tests lib.tcl]
source [file join $root block taps.tcl]

set generator [file join $root block netlist.tcl]
set scratch [file join $root build block test]
file mkdir $scratch

# Generator run
proc generate {config output} {
    file delete $output
    set status [catch {exec [info nameofexecutable] $::generator $config $output 2>@1} message]
    return [list $status $message]
}

# Cell counts of a netlist
proc netlist_counts {path} {
    set counts [dict create]
    set state before
    foreach line [split [read_text $path] \n] {
        set line [string trim $line]
        switch -regexp -- $line {
            {^$} - {^//} {}
            {^module twindle_block \(.*\);$} {
                if {$state ne "before"} {error "$path: a second module line"}
                set state inside
            }
            {^(input|output|wire) [A-Za-z_][A-Za-z0-9_]*;$} {
                if {$state ne "inside"} {error "$path: a declaration outside the module"}
            }
            {^twindle__\w+ \w+ \(\.\w+\(\w+\)(, \.\w+\(\w+\))*\);$} {
                if {$state ne "inside"} {error "$path: an instance outside the module"}
                dict incr counts [lindex $line 0]
            }
            {^endmodule$} {
                if {$state ne "inside"} {error "$path: endmodule without a module"}
                set state after
            }
            default {error "$path: line does not parse: $line"}
        }
    }
    if {$state ne "after"} {error "$path: module twindle_block is missing or cut off"}
    return $counts
}

# Cell counts of a DEF
proc def_components {path} {
    set components {}
    foreach component [taps::components [read_text $path] $path] {
        lassign $component name master placement
        if {$placement eq ""} {error "$path: $name is not placed or does not parse"}
        lassign $placement x y
        lappend components [list $name $master $x $y]
    }
    return $components
}

proc def_counts {path} {
    set counts [dict create]
    foreach component [def_components $path] {
        dict incr counts [lindex $component 1]
    }
    return $counts
}

# Expected counts, from the generator's rule:
# - 8 inputs, each through one input cell (schmittbuf_1 on even and
#   schmittinv_1 on odd inputs, or inv_1 where that cell is not configured)
# - below each input cell a binary tree two levels deep (6 cells) of buf_1, or else inv_1
# - only when nand2_1 and nor2_1 are both configured, the parity of leaf 0 of the
#   8 trees (7 XORs of 4 nand2_1) and 8 majorities of leaf 1 of trees i, i+1, i+2
#   (3 nand2_1, 1 nor2_1 and 1 inv_1 each), whose 9 results leave through buf_1 or else inv_1
# - a chain of 4 inv_1 from every other leaf (32, or 16 with the network) and from each tie cell
# - only with the network and dff_1, the 4 results of the parity's first XORs
#   registered in dff_1, clocked from a pin through schmittbuf_1, or else buf_1 or inv_1
# - no taps or fill, which the flow places
proc expected_counts {cells} {
    foreach cell {buf_1 schmittinv_1 schmittbuf_1 nand2_1 nor2_1 tiehi_1 tielo_1 dff_1} {
        set has($cell) [expr {"twindle__$cell" in $cells}]
    }
    set network [expr {$has(nand2_1) && $has(nor2_1)}]
    set registered [expr {$network && $has(dff_1)}]
    set chains [expr {($network ? 16 : 32) + $has(tiehi_1) + $has(tielo_1)}]
    set buffered [expr {48 + 9 * $network + $registered * !$has(schmittbuf_1)}]
    set counts [dict create twindle__inv_1 [expr {
        4 * !$has(schmittbuf_1) + 4 * !$has(schmittinv_1) + $buffered * !$has(buf_1)
        + 8 * $network + 4 * $chains}]]
    foreach {cell count} [list \
            buf_1 $buffered schmittbuf_1 [expr {4 + $registered}] schmittinv_1 4 \
            nand2_1 [expr {7 * 4 + 8 * 3}] nor2_1 8 tiehi_1 1 tielo_1 1 dff_1 4] {
        if {$has($cell) && ($network || $cell ni {nand2_1 nor2_1 dff_1})} {
            dict set counts twindle__$cell $count
        }
    }
    return $counts
}

proc same_counts {found wanted} {
    set differences {}
    foreach cell [lsort -unique [concat [dict keys $found] [dict keys $wanted]]] {
        set have [expr {[dict exists $found $cell] ? [dict get $found $cell] : 0}]
        set want [expr {[dict exists $wanted $cell] ? [dict get $wanted $cell] : 0}]
        if {$have != $want} {lappend differences "$cell $have, not $want"}
    }
    return [expr {$differences eq {} ? "match" : [join $differences {; }]}]
}

set cells [config_cells [file join $root signoff twindle.toml]]
set netlist [file join $root build block twindle_block.v]
set def [file join $root build block 6_final.def]

# Generator refusals
test generator-unknown-row-cell {a row cell that the generator's table lacks} -body {
    lassign [generate [file join $root tests cases block_unknown_row_cell.toml] $scratch/refused.v] status message
    list $status [string match *twindle__xor2_1* $message] [file exists $scratch/refused.v]
} -result {1 1 0}

test generator-unknown-cell {a cell that is not ours} -body {
    lassign [generate [file join $root tests cases block_kit_cell.toml] $scratch/refused.v] status message
    list $status [string match *sky130_fd_sc_hd__inv_1* $message] [file exists $scratch/refused.v]
} -result {1 1 0}

test generator-empty-list {a configuration with an empty cell list} -body {
    lassign [generate [file join $root tests cases block_empty.toml] $scratch/refused.v] status message
    list $status [string match *empty* $message] [file exists $scratch/refused.v]
} -result {1 1 0}

test generator-unplaced-cell {nand2_1 without nor2_1 has no place in the block} -body {
    lassign [generate [file join $root tests cases block_nand_alone.toml] $scratch/refused.v] status message
    list $status [string match *twindle__nand2_1* $message] [file exists $scratch/refused.v]
} -result {1 1 0}

test generator-missing-config {a configuration that is not there} -body {
    lassign [generate [file join $root tests cases no_such.toml] $scratch/refused.v] status message
    list $status [string match *cannot\ read* $message] [file exists $scratch/refused.v]
} -result {1 1 0}

test generator-unplaced-register {dff_1 without the parity network has no place in the block} -body {
    lassign [generate [file join $root tests cases block_register_alone.toml] $scratch/refused.v] status message
    list $status [string match *twindle__dff_1* $message] [file exists $scratch/refused.v]
} -result {1 1 0}

test generator-register-clock {with no Schmitt buffer configured, buf_1 buffers the registers' clock} -body {
    set config [file join $root tests cases block_register_buffer.toml]
    lassign [generate $config $scratch/register_buffer.v] status message
    if {$status != 0} {error $message}
    set text [read_text $scratch/register_buffer.v]
    list [regexp {twindle__buf_1 clock_in \(\.A\(clk\), \.X\(n_clock_in\)\);} $text] \
        [regexp -all {twindle__dff_1 register_\d \(\.CLK\(n_clock_in\), \.D\(n_xor_0_\d_out\), \.Q\(n_register_\d\)\);} $text] \
        [same_counts [netlist_counts $scratch/register_buffer.v] [expected_counts [config_cells $config]]]
} -result {1 4 match}

# Every planned cell configured
test generator-every-cell {counts with every planned cell configured} -body {
    set config [file join $root tests cases block_every_cell.toml]
    lassign [generate $config $scratch/every_cell.v] status message
    if {$status != 0} {error $message}
    same_counts [netlist_counts $scratch/every_cell.v] [expected_counts [config_cells $config]]
} -result match

# Block built by make
test netlist-counts {each row cell's instances in the written netlist} -body {
    same_counts [netlist_counts $netlist] [expected_counts $cells]
} -result match

test routed-counts {each logic cell's instances in the routed DEF} -body {
    set counts [def_counts $def]
    dict unset counts twindle__tap_1
    dict unset counts twindle__fill_1
    same_counts $counts [expected_counts $cells]
} -result match

test routed-every-row-cell {every row cell of the configuration is in the routed DEF} -body {
    set counts [def_counts $def]
    lmap cell $cells {expr {[dict exists $counts $cell] && [dict get $counts $cell] > 0}}
} -result [lrepeat [llength $cells] 1]

test routed-row-taps {every row holds a tap} -body {
    set rows [regexp -all -inline -line {^ROW \S+ twindle_6t \d+ (\d+) } [read_text $def]]
    if {[llength $rows] == 0} {error "$def has no twindle_6t rows"}
    set tapped {}
    foreach component [def_components $def] {
        lassign $component name master x y
        if {$master eq "twindle__tap_1"} {lappend tapped $y}
    }
    set bare {}
    foreach {line y} $rows {
        if {$y ni $tapped} {lappend bare $y}
    }
    set bare
} -result {}

test routed-rows-filled {the cells cover every site of every row} -body {
    set text [read_text $def]
    set sites 0
    foreach {line count} [regexp -all -inline -line {^ROW \S+ twindle_6t \d+ \d+ \S+ DO (\d+) BY 1 } $text] {
        incr sites $count
    }
    if {$sites == 0} {error "$def has no twindle_6t rows"}
    set covered 0
    foreach {master count} [def_counts $def] {
        lassign [lef_size [file join $root build lef $master.lef]] width height
        incr covered [expr {$count * round($width / 0.46)}]
    }
    expr {$covered == $sites}
} -result 1

# Reader refusals
test netlist-missing {a netlist that is not there} -body {
    list [catch {netlist_counts [file join $root tests cases no_such.v]} message] $message
} -match glob -result {1 {*cannot read*}}

test netlist-garbled {a netlist with an instance that does not parse} -body {
    list [catch {netlist_counts [file join $root tests cases block_garbled.v]} message] $message
} -match glob -result {1 {*does not parse*}}

test netlist-cut-off {a netlist without endmodule} -body {
    list [catch {netlist_counts [file join $root tests cases block_cut_off.v]} message] $message
} -match glob -result {1 {*missing or cut off*}}

test def-missing {a DEF that is not there} -body {
    list [catch {def_counts [file join $root tests cases no_such.def]} message] $message
} -match glob -result {1 {*cannot read*}}

test def-no-components {a DEF without COMPONENTS} -body {
    list [catch {def_counts [file join $root tests cases block_no_components_def.txt]} message] $message
} -match glob -result {1 {*no COMPONENTS*}}

test def-short-components {a DEF that holds fewer components than it declares} -body {
    list [catch {def_counts [file join $root tests cases block_short_components_def.txt]} message] $message
} -match glob -result {1 {*declares 3 components and holds 2*}}

test def-unplaced {a DEF with a component that is not placed} -body {
    list [catch {def_counts [file join $root tests cases block_unplaced_def.txt]} message] $message
} -match glob -result {1 {*not placed or does not parse*}}

cleanupTests
