# Usage: tclsh tcl/views/symbol.tcl FOLDER ?CELL ...?

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root tcl cells.tcl]

# Supplies are instance attributes, not pins, as in the kit's standard-cell
# symbols. The format line lists every port in the schematic's order, so that
# an instance lines up with the cell's subcircuit.
proc symbol_text {cell} {
    set inputs [cell_table::inputs $cell]
    set outputs [dict keys [cell_table::outputs $cell]]
    set supplies [cell_table::supplies $cell]
    set short [cell_table::short $cell]

    set format {@name}
    foreach port [cell_table::ports $cell] {
        append format [expr {$port in $supplies ? " @$port" : " @@$port"}]
    }
    append format " @prefix\\\\\\\\$short"
    set template "name=x1"
    foreach supply $supplies {append template " $supply=$supply"}
    append template " prefix=$cell_table::prefix "

    set lines [list \
        "v \{xschem version=3.4.5 file_version=1.2" \
        "* Written by tcl/views/symbol.tcl from the cell table in tcl/cells.tcl; do not edit" \
        "\}" \
        "G {}" \
        "K \{type=primitive" \
        "format=\"$format\"" \
        "template=\"$template\"" \
        "extra=\"[concat $supplies prefix]\"" \
        "verilogprefix=$cell_table::prefix" \
        "highlight=true" \
        "\}" \
        "V {}" "S {}" "E {}"]

    # Tap and fill, no pins
    if {[llength $inputs] == 0 && [llength $outputs] == 0} {
        lappend lines \
            "L 4 -70 -10 70 -10 {}" "L 4 -70 10 70 10 {}" \
            "L 4 -70 -10 -70 10 {}" "L 4 70 -10 70 10 {}" \
            "T {@symname} 0 -6 0 0 0.3 0.3 {hcenter=true}" \
            "T {@name} 75 -22 0 0 0.2 0.2 {}"
        return [join $lines \n]\n
    }

    # Box and pins
    set rows [expr {max([llength $inputs], [llength $outputs])}]
    set half [expr {20 * $rows + 10}]
    lappend lines \
        "L 4 -40 -$half 40 -$half {}" "L 4 -40 $half 40 $half {}" \
        "L 4 -40 -$half -40 $half {}" "L 4 40 -$half 40 $half {}"
    foreach {side pins direction} [list -1 $inputs in 1 $outputs out] {
        set count [llength $pins]
        for {set index 0} {$index < $count} {incr index} {
            set pin [lindex $pins $index]
            set y [expr {40 * $index - 20 * ($count - 1)}]
            set end [expr {60 * $side}]
            set edge [expr {40 * $side}]
            set label [expr {35 * $side}]
            set flip [expr {$side > 0}]
            lappend lines "L 4 [expr {min($end, $edge)}] $y [expr {max($end, $edge)}] $y {}"
            lappend lines \
                "B 5 [expr {$end - 2.5}] [expr {$y - 2.5}] [expr {$end + 2.5}] [expr {$y + 2.5}] {name=$pin dir=$direction}" \
                "T {$pin} $label [expr {$y - 14}] 0 $flip 0.2 0.2 {}"
        }
    }
    lappend lines \
        "T {@symname} 0 [expr {-$half - 20}] 0 0 0.2 0.2 {hcenter=true}" \
        "T {@name} 0 [expr {$half + 5}] 0 0 0.2 0.2 {hcenter=true}"
    return [join $lines \n]\n
}

lassign $argv folder
if {$folder eq ""} {
    puts stderr "usage: tclsh tcl/views/symbol.tcl FOLDER ?CELL ...?"
    exit 2
}
set cells [lrange $argv 1 end]
if {[llength $cells] == 0} {set cells [cell_table::names]}

file mkdir $folder
foreach cell $cells {
    if {[catch {symbol_text $cell} text]} {
        puts stderr "symbol: $text"
        exit 1
    }
    set path [file join $folder $cell.sym]
    set channel [open $path.part w]
    puts -nonewline $channel $text
    close $channel
    file rename -force $path.part $path
}
