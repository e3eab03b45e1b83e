# Usage: LIBRARY=ours|kit openroad -exit -no_init block/benchmark.tcl (from the repository root)

source tcl/cells.tcl
source block/taps.tcl
source block/grid.tcl

set library $::env(LIBRARY)
set out build/benchmark/$library
set netlist build/block/twindle_block.v
set techlef $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef
set kit_lef $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef
file mkdir $out

# One thread and the router's default order, as in the flow, so both runs
# can be timed against each other and repeat exactly.
set_thread_count 1

proc timed {name script} {
    set start [clock milliseconds]
    uplevel 1 $script
    puts [format "benchmark: %s took %.1f s" $name [expr {([clock milliseconds] - $start) / 1000.0}]]
}

# The kit cell of each of ours. A Schmitt cell has none of its own, so it
# takes the kit cell of the logic cell with its function.
proc kit_cell {cell} {
    set kit [cell_table::kit $cell]
    if {$kit ne ""} {return $kit}
    foreach other [cell_table::names logic] {
        if {[cell_table::outputs $other] eq [cell_table::outputs $cell] && [cell_table::kit $other] ne ""} {
            return [cell_table::kit $other]
        }
    }
    error "benchmark: no kit cell for $cell"
}

proc kit_netlist {from to} {
    set channel [open $from r]
    set text [read $channel]
    close $channel
    set lines {}
    foreach line [split $text \n] {
        if {[regexp {^(\s*)(twindle__\w+)(\s.*)$} $line -> indent cell rest]} {
            set line $indent[kit_cell $cell]$rest
        }
        lappend lines $line
    }
    if {[regexp -line {^\s*twindle__} [join $lines \n]]} {error "benchmark: $to still holds a cell of ours"}
    set channel [open $to w]
    puts $channel "// Written by block/benchmark.tcl from $from, each cell replaced by its kit cell"
    puts -nonewline $channel [join $lines \n]
    close $channel
}

switch -- $library {
    ours {
        set site twindle_6t
        set margin 4.08
        set tap twindle__tap_1
        set fill twindle__fill_1
    }
    kit {
        set site unithd
        set margin 5.44
        set tap [kit_cell twindle__tap_1]
        set fill [kit_cell twindle__fill_1]
    }
    default {error "benchmark: LIBRARY must be ours or kit, not $library"}
}

timed read {
    read_lef $techlef
    if {$library eq "ours"} {
        read_lef lef/twindle_6t.lef
        set cell_lefs [lsort [glob -nocomplain build/lef/twindle__*.lef]]
        if {[llength $cell_lefs] == 0} {error "no row cell LEF in build/lef; run make first"}
        foreach lef $cell_lefs {
            read_lef $lef
        }
        read_verilog $netlist
    } else {
        read_lef $kit_lef
        kit_netlist $netlist $out/twindle_block.v
        read_verilog $out/twindle_block.v
    }
    link_design twindle_block
}

# The flow leaves two rows below and above the core. A fixed 4.08 um would
# cost the kit's 2.72 um rows one row to rounding, so each library keeps two
# of its own rows.
timed floorplan {
    initialize_floorplan -site $site -utilization 70 -aspect_ratio 1 \
        -core_space [list $margin $margin 4.14 4.14]
    grid::tracks
    place_pins -hor_layers met3 -ver_layers met2
    taps::place $tap 14
}

timed pdn {
    grid::power
}

# The flow's density of 0.6 is below this utilization, so both runs take 0.8.
timed place {
    global_placement -density 0.8
    detailed_placement
    check_placement -verbose
    report_design_area
    filler_placement $fill
    check_placement -verbose
}

timed route {
    set_routing_layers -signal met1-met4
    global_route
    detailed_route -droute_end_iter 64 -output_drc $out/5_route_drc.rpt -verbose 1
    set violations [drt::detailed_route_num_drvs]
}
puts "benchmark: the router left $violations violations"
