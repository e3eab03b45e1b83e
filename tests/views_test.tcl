# Row cell views in build/

package require tcltest
namespace import ::tcltest::*
configure -verbose {pass body error}

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tests lib.tcl]

set cells [config_cells [file join $root signoff twindle.toml]]

test cell-list {the configuration lists row cells} -body {
    expr {[llength $cells] > 0}
} -result 1

foreach cell $cells {
    test lef-height-$cell "$cell is one row high in its LEF" -body {
        lassign [lef_size [file join $root build lef $cell.lef]] width height
        format %.3f $height
    } -result 2.040

    test lef-sites-$cell "$cell is a whole number of sites wide" -body {
        lassign [lef_size [file join $root build lef $cell.lef]] width height
        set sites [expr {$width / 0.46}]
        expr {abs($sites - round($sites)) < 1e-9 && round($sites) >= 1}
    } -result 1

    test lef-site-$cell "$cell names the twindle_6t site" -body {
        lef_site [file join $root build lef $cell.lef]
    } -result twindle_6t
}

# Reader refusals
test lef-missing {a LEF that is not there} -body {
    list [catch {lef_size [file join $root tests cases no_such.lef]} message] $message
} -match glob -result {1 {*cannot read*}}

test lef-no-size {a LEF with no SIZE line} -body {
    list [catch {lef_size [file join $root tests cases no_size.lef]} message] $message
} -match glob -result {1 {*no SIZE*}}

test lef-garbled-size {a LEF whose SIZE does not parse} -body {
    list [catch {lef_size [file join $root tests cases garbled_size.lef]} message] $message
} -match glob -result {1 {*SIZE line does not parse*}}

test lef-two-sizes {a LEF with two macros} -body {
    list [catch {lef_size [file join $root tests cases two_sizes.lef]} message] $message
} -match glob -result {1 {*2 SIZE lines*}}

test config-no-cells {a configuration with no cell list} -body {
    list [catch {config_cells [file join $root tests cases no_cells.toml]} message] $message
} -match glob -result {1 {*no cells list*}}

# Symbols against their schematics
foreach cell [cell_table::names] {
    test symbol-pins-$cell "$cell's symbol has exactly the pins of its schematic, in its order" -body {
        folder_symbol_differences [file join $root xschem] [list $cell]
    } -result {}
}

test symbol-missing {a cell whose symbol is missing} -body {
    folder_symbol_differences [file join $root tests cases symbol_library] {twindle__inv_1 twindle__buf_1}
} -match glob -result {{twindle__buf_1 has no symbol in *}}

test symbol-extra-pin {a symbol with a pin that the schematic lacks} -body {
    symbol_differences [file join $root xschem twindle__inv_1.sch] [file join $root tests cases symbol_extra_pin.sym]
} -match glob -result {{symbol_extra_pin.sym has {A B VGND VNB VPB VPWR Y}, the schematic *}}

test symbol-missing-pin {a symbol without a supply of the schematic} -body {
    symbol_differences [file join $root xschem twindle__inv_1.sch] [file join $root tests cases symbol_missing_pin.sym]
} -match glob -result {{symbol_missing_pin.sym has {A VGND VNB VPWR Y}, the schematic *}}

test symbol-order {a symbol whose ports are in another order} -body {
    symbol_differences [file join $root xschem twindle__inv_1.sch] [file join $root tests cases symbol_order.sym]
} -match glob -result {{symbol_order.sym orders its ports {Y VGND VNB VPB VPWR A}, *}}

test symbol-garbled {a symbol with a pin box that has no name} -body {
    list [catch {symbol_ports [file join $root tests cases symbol_garbled.sym]} message] $message
} -match glob -result {1 {*pin does not parse*}}

test symbol-unboxed-pin {a symbol with a port in its format line and no pin box} -body {
    list [catch {symbol_ports [file join $root tests cases symbol_unboxed_pin.sym]} message] $message
} -match glob -result {1 {*Y is in the format line but has no pin box}}

test symbol-no-format {a symbol without a format line} -body {
    list [catch {symbol_ports [file join $root tests cases symbol_no_format.sym]} message] $message
} -match glob -result {1 {*no format line}}

test schematic-no-pins {a schematic without pins} -body {
    list [catch {schematic_pins [file join $root tests cases schematic_no_pins.sch]} message] $message
} -match glob -result {1 {*has no pins}}

# Symbols in an xschem testbench
test symbol-testbench {instances of nand2_1, tielo_1 and tap_1 in a netlisted testbench} -body {
    set folder [file join $root build test symbol_testbench]
    file delete -force $folder
    file mkdir $folder
    if {[info exists env(HOME)]} {file mkdir [file join $env(HOME) .xschem]}
    set rcfile [file join $env(PDK_ROOT) sky130A libs.tech xschem xschemrc]
    exec xschem -n -s -q -x --rcfile $rcfile \
        --tcl "set undo_type memory; append XSCHEM_LIBRARY_PATH :[file join $root xschem]" \
        -o $folder -N testbench.spice [file join $root tests cases symbol_testbench.sch] 2>@1
    regexp -all -inline -line {^x\d .*$} [read_text [file join $folder testbench.spice]]
} -result {{x1 in_a in_b vss vss vdd vdd out twindle__nand2_1} {x2 low vss vss vdd vdd twindle__tielo_1} {x3 vss vdd twindle__tap_1}}

# Library views from make library
set library [file join $root build library]

test library-lef {the merged LEF holds the site and then every cell's macro} -body {
    set text [read_text [file join $library twindle.lef]]
    list [regexp -all -inline -line {^(?:SITE|MACRO) \S+} $text] [regexp {\nEND LIBRARY\n$} $text]
} -result [list [concat {{SITE twindle_6t}} [lmap cell [cell_table::names] {list MACRO $cell}]] 1]

foreach cell [cell_table::names] {
    test library-lef-$cell "$cell's macro in the merged LEF equals its own LEF" -body {
        set pattern "\nMACRO $cell\n.*?\nEND $cell\n"
        regexp $pattern [read_text [file join $library twindle.lef]] merged
        regexp $pattern [read_text [file join $root build lef $cell.lef]] own
        expr {[info exists merged] && [info exists own] && $merged eq $own}
    } -result 1
}

test library-spice {the SPICE library holds every cell with the table's ports} -body {
    regexp -all -inline -line {^\.subckt .*$} [read_text [file join $library twindle.spice]]
} -result [lmap cell [cell_table::names] {concat .subckt $cell [cell_table::ports $cell]}]

test library-spice-ends {every subcircuit of the SPICE library is closed} -body {
    set text [read_text [file join $library twindle.spice]]
    list [llength [regexp -all -inline -line {^\.ends$} $text]] [regexp -line {^\*\* sch_path} $text]
} -result [list [llength [cell_table::names]] 0]

test library-gds {every cell is a top-level structure of the library GDS} -body {
    set structures [gds_structures [file join $library twindle.gds]]
    set placed [concat {*}[dict values $structures]]
    list [lsort [dict keys $structures]] $placed
} -result [list [lsort [cell_table::names]] {}]

test gds-garbled {a file that is not GDS} -body {
    list [catch {gds_structures [file join $root tests cases garbled_gds.txt]} message] $message
} -match glob -result {1 {*does not parse*}}

test gds-missing {a GDS that is not there} -body {
    list [catch {gds_structures [file join $root tests cases no_such.gds]} message] $message
} -match glob -result {1 {*cannot read*}}

foreach cell [cell_table::names] {
    test library-blackbox-$cell "$cell's black box has the table's ports and directions" -body {
        set text [read_text [file join $library twindle_blackbox.v]]
        if {![regexp "\\(\\* blackbox \\*\\)\nmodule $cell \\((.*?)\n\\);\nendmodule" $text -> body]} {
            error "no black box of $cell"
        }
        set outputs [dict keys [cell_table::outputs $cell]]
        set supplies [cell_table::supplies $cell]
        set found [regexp -all -inline {(?:input|output|inout)\s+wire\s+\w+} $body]
        set wanted {}
        foreach port [cell_table::ports $cell] {
            if {$port in $supplies} continue
            lappend wanted "[expr {$port in $outputs ? "output" : "input"}] wire $port"
        }
        foreach port $supplies {lappend wanted "inout wire $port"}
        expr {[lmap item $found {regsub -all {\s+} $item " "}] eq $wanted}
    } -result 1
}

test library-written-by {each library view says what wrote it} -body {
    lmap name {twindle.lef twindle.spice twindle_blackbox.v} {
        string match {*Written by tcl/views/library.tcl*} [lrange [split [read_text [file join $library $name]] \n] 0 1]
    }
} -result {1 1 1}

cleanupTests
