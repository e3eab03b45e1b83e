# Usage: openroad -exit -no_init block/flow.tcl (from the repository root)

set out build/block
source block/taps.tcl
source block/grid.tcl
set techlef $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef
file delete $out/6_final.odb $out/6_final.def

# We stay on one thread. On eight, global placement of a block this small
# spun for about 20 s instead of 0.1 s, and routing gained nothing.
set_thread_count 1

proc timed {name script} {
    set start [clock milliseconds]
    uplevel 1 $script
    puts [format "flow: %s took %.1f s" $name [expr {([clock milliseconds] - $start) / 1000.0}]]
}

timed read {
    read_lef $techlef
    read_lef lef/twindle_6t.lef
    set cell_lefs [lsort [glob -nocomplain build/lef/twindle__*.lef]]
    if {[llength $cell_lefs] == 0} {
        error "no row cell LEF in build/lef; run make first"
    }
    foreach lef $cell_lefs {
        read_lef $lef
    }
    read_verilog $out/twindle_block.v
    link_design twindle_block
}

timed floorplan {
    initialize_floorplan -site twindle_6t -utilization 40 -aspect_ratio 1 \
        -core_space {4.08 4.08 4.14 4.14}
    grid::tracks
    place_pins -hor_layers met3 -ver_layers met2

    taps::place twindle__tap_1 14
}

timed pdn {
    grid::power
}

timed place {
    global_placement -density 0.6
    detailed_placement
    check_placement -verbose
    report_design_area
    filler_placement twindle__fill_1
    check_placement -verbose

    # A row's wells reach its taps only through cells, so every site must be filled.
    set block [ord::get_db_block]
    set sites 0
    foreach row [$block getRows] {
        set site_width [[$row getSite] getWidth]
        incr sites [$row getSiteCount]
    }
    set covered 0
    foreach inst [$block getInsts] {
        incr covered [expr {[[$inst getMaster] getWidth] / $site_width}]
    }
    if {$covered != $sites} {
        error "cells cover $covered of the $sites sites in the rows"
    }
}

# Cell pins are on li1, below the routing layers. The router reaches them
# through an mcon via (L1M1) and draws no li1 wire.
timed route {
    set_routing_layers -signal met1-met4
    global_route
    detailed_route -droute_end_iter 64 -output_drc $out/5_route_drc.rpt -verbose 0
    set violations [drt::detailed_route_num_drvs]
    puts "flow: the router left $violations violations"
}

if {$violations != 0} {
    write_db $out/5_route_failed.odb
    error "the router left $violations violations; see $out/5_route_drc.rpt and $out/5_route_failed.odb"
}

timed write {
    write_db $out/6_final.odb
    write_def $out/6_final.def
}

# Tap reach, read back from the DEF
set tap [[ord::get_db] findMaster twindle__tap_1]
set units [[ord::get_db_block] getDefUnits]
set report [taps::check_def $out/6_final.def twindle__tap_1 \
    [expr {double([$tap getWidth]) / $units}] [expr {double([$tap getHeight]) / $units}] 14]
puts [format "flow: %d taps in %d rows, every point within %.3f um of a tap" \
    [dict get $report taps] [dict get $report rows] [dict get $report worst]]
if {[llength [dict get $report problems]] > 0} {
    file delete $out/6_final.odb $out/6_final.def
    error "taps: [join [dict get $report problems] {; }]"
}
