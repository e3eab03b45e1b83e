# Usage: tclsh tcl/views/library.tcl lef|spice|blackbox OUTPUT

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root tcl cells.tcl]

proc read_text {path} {
    if {[catch {open $path r} channel]} {error "cannot read $path"}
    set text [read $channel]
    close $channel
    return $text
}

# Lines from START to END
proc section {path text start end} {
    set lines [split $text \n]
    set first [lsearch -exact $lines $start]
    if {$first < 0} {error "$path has no line '$start'"}
    if {[lsearch -exact [lrange $lines [expr {$first + 1}] end] $start] >= 0} {
        error "$path has '$start' twice"
    }
    set last [lsearch -exact [lrange $lines $first end] $end]
    if {$last < 0} {error "$path: '$start' has no '$end'"}
    return [lrange $lines $first [expr {$first + $last}]]
}

# Site, then every macro
proc merged_lef {} {
    set site [file join lef twindle_6t.lef]
    set lines [list \
        "# Written by tcl/views/library.tcl from $site and build/lef (make library); do not edit" \
        "VERSION 5.7 ;" \
        "  NOWIREEXTENSIONATPIN ON ;" \
        "  DIVIDERCHAR \"/\" ;" \
        "  BUSBITCHARS \"\[\]\" ;" \
        ""]
    lappend lines {*}[section $site [read_text $site] "SITE twindle_6t" "END twindle_6t"] ""
    foreach cell [cell_table::names] {
        set path [file join build lef $cell.lef]
        lappend lines {*}[section $path [read_text $path] "MACRO $cell" "END $cell"] ""
    }
    lappend lines "END LIBRARY"
    return [join $lines \n]\n
}

# Only the subcircuits are taken, because xschem's sch_path lines hold this machine's paths.
proc merged_spice {} {
    set lines [list \
        "* Twindle row cells, from their schematics" \
        "* Written by tcl/views/library.tcl from build/xschem (make library); do not edit" \
        ""]
    foreach cell [cell_table::names] {
        set path [file join build xschem $cell.spice]
        set text [read_text $path]
        set header ".subckt $cell [cell_table::ports $cell]"
        if {[lsearch -exact [split $text \n] $header] < 0} {
            error "$path has no line '$header'"
        }
        foreach line [section $path $text $header ".ends"] {
            if {[string trim $line] ne ""} {lappend lines $line}
        }
        lappend lines ""
    }
    lappend lines ".end"
    return [join $lines \n]\n
}

# Black boxes, supplies under USE_POWER_PINS
proc blackbox_verilog {} {
    set lines [list \
        "// Black boxes of the Twindle row cells" \
        "// Written by tcl/views/library.tcl from the cell table in tcl/cells.tcl (make library); do not edit" \
        ""]
    foreach cell [cell_table::names] {
        set outputs [dict keys [cell_table::outputs $cell]]
        set supplies [cell_table::supplies $cell]
        set signals {}
        foreach port [cell_table::ports $cell] {
            if {$port in $supplies} continue
            set direction [expr {$port in $outputs ? "output" : "input "}]
            lappend signals "    $direction wire $port"
        }
        set powers [lmap supply $supplies {format "    inout  wire %s" $supply}]

        lappend lines "(* blackbox *)" "module $cell ("
        if {[llength $signals] > 0} {lappend lines [join $signals ",\n"]}
        lappend lines "`ifdef USE_POWER_PINS"
        if {[llength $signals] > 0} {lappend lines "    ,"}
        lappend lines [join $powers ",\n"] "`endif" ");" "endmodule" ""
    }
    return [join $lines \n]
}

lassign $argv view output
if {[llength $argv] != 2 || $view ni {lef spice blackbox}} {
    puts stderr "usage: tclsh tcl/views/library.tcl lef|spice|blackbox OUTPUT"
    exit 2
}
set output [file normalize $output]
cd $root
set writer [dict get {lef merged_lef spice merged_spice blackbox blackbox_verilog} $view]
if {[catch {$writer} text]} {
    puts stderr "library: $text"
    exit 1
}

file mkdir [file dirname $output]
set channel [open $output.part w]
puts -nonewline $channel $text
close $channel
file rename -force $output.part $output
