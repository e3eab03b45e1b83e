# Usage: tclsh block/netlist.tcl ?CONFIG? ?OUTPUT?

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl cells.tcl]

lassign $argv config output
if {$config eq ""} {set config [file join $root signoff twindle.toml]}
if {$output eq ""} {set output [file join $root build block twindle_block.v]}

set placed_by_flow {tap fill}
set sequential {flop}

# Each place takes the first of its cells that is configured. Polarity does
# not matter in this block, so an inverter can stand in for a buffer.
set places {
    input_even {twindle__schmittbuf_1 twindle__inv_1}
    input_odd  {twindle__schmittinv_1 twindle__inv_1}
    clock      {twindle__schmittbuf_1 twindle__buf_1 twindle__inv_1}
    tree       {twindle__buf_1 twindle__inv_1}
    output     {twindle__buf_1 twindle__inv_1}
    inverter   {twindle__inv_1}
    nand       {twindle__nand2_1}
    nor        {twindle__nor2_1}
    high       {twindle__tiehi_1}
    low        {twindle__tielo_1}
    register   {twindle__dff_1}
}

# Block shape
set input_count 8
set tree_depth 2
set chain_length 4

proc fail {message} {
    puts stderr "netlist: $message"
    exit 1
}

if {[catch {dict keys [cell_table::config_cells $config]} cells]} {fail $cells}

# Signal ports of configured cells. A flip-flop takes its clock first, as
# the table lists CLK before D.
set ports {}
set logic_cells {}
set register_cells {}
foreach cell $cells {
    if {$cell ni [cell_table::names]} {
        fail "$cell is in $config but not in the cell table"
    }
    set kind [cell_table::kind $cell]
    if {$kind in $placed_by_flow} continue
    set outputs [dict keys [cell_table::outputs $cell]]
    if {[llength $outputs] != 1} {fail "$cell has [llength $outputs] outputs, and the block takes one"}
    set inputs [cell_table::inputs $cell]
    if {$kind in $sequential} {
        if {$inputs ne {CLK D}} {fail "$cell has inputs {$inputs}, and the block clocks a register on {CLK D}"}
        lappend register_cells $cell
    } else {
        lappend logic_cells $cell
    }
    dict set ports $cell [list inputs $inputs output [lindex $outputs 0]]
}
if {[llength $logic_cells] == 0} {fail "$config lists no logic cell"}

proc configured {cell} {
    expr {$cell in $::logic_cells || $cell in $::register_cells}
}

proc choose {place} {
    foreach cell [dict get $::places $place] {
        if {[configured $cell]} {return $cell}
    }
    fail "no configured cell can take the place $place (it needs one of [dict get $::places $place])"
}

# Instances and nets
set instances {}
set wires {}
array set used {}

proc gate {name place inputs {drives ""}} {
    set cell [choose $place]
    set pins [dict get $::ports $cell]
    if {[llength $inputs] != [llength [dict get $pins inputs]]} {
        error "$name: $cell takes [llength [dict get $pins inputs]] inputs, not [llength $inputs]"
    }
    if {$drives eq ""} {
        set drives n_$name
        lappend ::wires $drives
    }
    set connections {}
    foreach pin [dict get $pins inputs] net $inputs {
        lappend connections ".$pin\($net\)"
    }
    lappend connections ".[dict get $pins output]\($drives\)"
    lappend ::instances "  $cell $name ([join $connections {, }]);"
    incr ::used($cell)
    return $drives
}

proc chain {name from to} {
    set net $from
    for {set stage 0} {$stage < $::chain_length} {incr stage} {
        set drives [expr {$stage == $::chain_length - 1 ? $to : ""}]
        set net [gate ${name}_$stage inverter [list $net] $drives]
    }
}

proc xor {name a b} {
    set both [gate ${name}_both nand [list $a $b]]
    set left [gate ${name}_left nand [list $a $both]]
    set right [gate ${name}_right nand [list $b $both]]
    return [gate ${name}_out nand [list $left $right]]
}

# ab + c(a + b)
proc majority {name a b c} {
    set both [gate ${name}_both nand [list $a $b]]
    set neither [gate ${name}_neither nor [list $a $b]]
    set either [gate ${name}_either inverter [list $neither]]
    set carry [gate ${name}_carry nand [list $c $either]]
    return [gate ${name}_out nand [list $both $carry]]
}

set input_ports {}
set output_ports {}

# Input cells and fanout trees
set leaves {}
for {set index 0} {$index < $input_count} {incr index} {
    lappend input_ports in$index
    set place [expr {$index % 2 ? "input_odd" : "input_even"}]
    set level [list [gate input_$index $place [list in$index]]]
    for {set depth 1} {$depth <= $tree_depth} {incr depth} {
        set next {}
        foreach net $level {
            foreach side {0 1} {
                lappend next [gate tree_${index}_${depth}_[llength $next] tree [list $net]]
            }
        }
        set level $next
    }
    lappend leaves $level
}

# Parity and majority outputs. With a flip-flop configured, the parity
# network's first XORs are registered on a clock from its own pin through a
# clock buffer.
set network [expr {[configured twindle__nand2_1] && [configured twindle__nor2_1]}]
set registered [expr {$network && [configured twindle__dff_1]}]
set registers 0
set first_free 0
if {$registered} {
    lappend input_ports clk
    set clock [gate clock_in clock [list clk]]
}
if {$network} {
    set terms [lmap tree $leaves {lindex $tree 0}]
    set round 0
    while {[llength $terms] > 1} {
        set next {}
        foreach {a b} $terms {
            lappend next [expr {$b eq "" ? $a : [xor xor_${round}_[llength $next] $a $b]}]
        }
        set terms $next
        if {$round == 0 && $registered} {
            set terms [lmap term $terms {gate register_[incr registers] register [list $clock $term]}]
        }
        incr round
    }
    lappend output_ports parity
    gate parity_out output $terms parity

    set votes [lmap tree $leaves {lindex $tree 1}]
    for {set index 0} {$index < $input_count} {incr index} {
        set inputs [lmap step {0 1 2} {lindex $votes [expr {($index + $step) % $input_count}]}]
        lappend output_ports majority$index
        gate majority_${index}_buffer output [list [majority majority_$index {*}$inputs]] majority$index
    }
    set first_free 2
}

# Chains from remaining leaves
set count 0
foreach tree $leaves {
    foreach leaf [lrange $tree $first_free end] {
        lappend output_ports out$count
        chain chain_$count $leaf out$count
        incr count
    }
}

# Tie cell chains
foreach {cell place port} {twindle__tiehi_1 high const_high twindle__tielo_1 low const_low} {
    if {[configured $cell]} {
        lappend output_ports $port
        chain chain_$port [gate tie_$place $place {}] $port
    }
}

# Unplaced cells
foreach cell [concat $logic_cells $register_cells] {
    if {![info exists used($cell)]} {
        fail "$cell is in $config but the block has no place for it"
    }
}

# Module text and file
set lines [list "// Written by block/netlist.tcl from [file tail $config]; do not edit" \
    "module twindle_block ([join [concat $input_ports $output_ports] {, }]);"]
foreach port $input_ports {lappend lines "  input $port;"}
foreach port $output_ports {lappend lines "  output $port;"}
foreach wire $wires {lappend lines "  wire $wire;"}
set lines [concat $lines $instances [list endmodule]]

file mkdir [file dirname $output]
set channel [open $output.part w]
puts $channel [join $lines \n]
close $channel
file rename -force $output.part $output

set summary {}
foreach cell [concat $logic_cells $register_cells] {lappend summary "$cell $used($cell)"}
puts "netlist: [llength $instances] instances in [file tail $output] ([join $summary {, }])"
