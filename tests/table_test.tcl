# Cell table tests

package require tcltest
namespace import ::tcltest::*
configure -verbose {pass body error}

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl cells.tcl]

proc case {name} {
    return [file join $::root tests cases $name]
}

proc refusal {script} {
    list [catch {uplevel 1 $script} message] $message
}

# Configuration against the table
test config-matches {signoff/twindle.toml has the table's cells and port orders} -body {
    cell_table::config_differences [file join $root signoff twindle.toml]
} -result {}

test config-missing-cell {a configuration without fill_1} -body {
    cell_table::config_differences [case table_missing_cell.toml]
} -match glob -result {{twindle__fill_1 is in the cell table but not in *}}

test config-extra-cell {a configuration with a cell that the table lacks} -body {
    cell_table::config_differences [case table_extra_cell.toml]
} -match glob -result {{twindle__xor2_1 is in * but not in the cell table}}

test config-port-order {a configuration with nand2_1's A and B swapped} -body {
    cell_table::config_differences [case table_port_order.toml]
} -match glob -result {{twindle__nand2_1 has ports {B A VGND VNB VPB VPWR Y} in * but {A B VGND VNB VPB VPWR Y} in the cell table}}

test config-no-ports {a configuration whose fill_1 has no ports line} -body {
    cell_table::config_differences [case table_no_ports.toml]
} -match glob -result {{twindle__fill_1 has no ports line in *}}

test config-unlisted-cell {a [[cell]] for a cell that the cells list lacks} -body {
    refusal {cell_table::config_differences [case table_unlisted_cell.toml]}
} -match glob -result {1 {*\[\[cell\]\] for twindle__fill_1, which its cells list lacks}}

test config-garbled {a cells entry without quotes} -body {
    refusal {cell_table::config_differences [case table_garbled.toml]}
} -match glob -result {1 {*cells entry twindle__buf_1 does not parse}}

test config-no-cells {a configuration with no cells list} -body {
    refusal {cell_table::config_differences [case no_cells.toml]}
} -match glob -result {1 {*no cells list}}

test config-missing {a configuration that is not there} -body {
    refusal {cell_table::config_differences [case no_such.toml]}
} -match glob -result {1 {*cannot read*}}

# Names and ports
test names-benched {the cells that the benches simulate} -body {
    cell_table::names logic schmitt tie
} -result {twindle__inv_1 twindle__buf_1 twindle__nand2_1 twindle__nor2_1 twindle__schmittinv_1 twindle__schmittbuf_1 twindle__tiehi_1 twindle__tielo_1}

test names-flop {the flip-flop is the table's one sequential cell} -body {
    cell_table::names flop
} -result {twindle__dff_1}

test names-unknown-kind {a kind that the table lacks} -body {
    refusal {cell_table::names logic latch}
} -match glob -result {1 {*no kind 'latch'*}}

test names-command {tclsh tcl/cells.tcl names prints one name a line} -body {
    expr {[split [exec [info nameofexecutable] [file join $root tcl cells.tcl] names] \n] eq [cell_table::names]}
} -result 1

test names-command-unknown-kind {the command fails on a kind that the table lacks} -body {
    list [catch {exec [info nameofexecutable] [file join $root tcl cells.tcl] names latch} message] \
        [string match {*no kind 'latch'*} $message]
} -result {1 1}

test row-unknown-cell {a cell that the table lacks} -body {
    refusal {cell_table::ports twindle__xor2_1}
} -result {1 {cell table: no cell twindle__xor2_1}}

test supplies-nand2 {nand2_1's supplies in the schematic's order} -body {
    cell_table::supplies twindle__nand2_1
} -result {VGND VNB VPB VPWR}

test supplies-tap {tap_1 has VGND and VPWR only} -body {
    cell_table::supplies twindle__tap_1
} -result {VGND VPWR}

test inputs-tie {a tie has no input} -body {
    cell_table::inputs twindle__tiehi_1
} -result {}

# Sensitizing the other inputs
test sensitize-nand2-a {nand2_1 follows A with B high, inverting} -body {
    cell_table::sensitize twindle__nand2_1 A
} -result {{B 1} 1}

test sensitize-nand2-b {nand2_1 follows B with A high, inverting} -body {
    cell_table::sensitize twindle__nand2_1 B
} -result {{A 1} 1}

test sensitize-nor2-a {nor2_1 follows A with B low, inverting} -body {
    cell_table::sensitize twindle__nor2_1 A
} -result {{B 0} 1}

test sensitize-buf {buf_1 follows A without inverting} -body {
    cell_table::sensitize twindle__buf_1 A
} -result {{} 0}

test sensitize-not-an-input {Y is no input of inv_1} -body {
    refusal {cell_table::sensitize twindle__inv_1 Y}
} -result {1 {cell table: twindle__inv_1 has no input Y}}

test sensitize-unknown-input {a row whose function names C, which is no input} -setup {
    set saved $cell_table::rows
    lappend cell_table::rows twindle__bad2_1 logic {A B VGND VNB VPB VPWR Y} {Y "!(A&C)"} -
} -body {
    refusal {cell_table::sensitize twindle__bad2_1 A}
} -cleanup {
    set cell_table::rows $saved
} -match glob -result {1 {*names C, which has no level}}

test sensitize-flop {the flip-flop's state IQ has no level, so no bench can chain it as logic} -body {
    refusal {cell_table::sensitize twindle__dff_1 D}
} -match glob -result {1 {*names IQ, which has no level}}

test evaluate-garbled {a function with a character that is no operator} -body {
    refusal {cell_table::evaluate "A % B" {A 1 B 0}}
} -match glob -result {1 {*has '%'}}

cleanupTests
