# Run by Magic with the kit's sky130A.magicrc, from the repository root

set def build/block/6_final.def
set gds build/block/6_final.gds
set techlef $env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef

proc masters_of {def} {
    if {[catch {open $def r} channel]} {error "cannot read $def"}
    set text [read $channel]
    close $channel
    if {![regexp {\nCOMPONENTS\s+\d+\s*;(.*?)\nEND COMPONENTS} $text -> body]} {
        error "$def has no COMPONENTS section"
    }
    set masters {}
    foreach {entry master} [regexp -all -inline -line {^\s*-\s+\S+\s+(\S+)} $body] {
        if {$master ni $masters} {lappend masters $master}
    }
    if {[llength $masters] == 0} {error "$def places no cell"}
    return [lsort $masters]
}

proc write_block {def gds techlef} {
    file delete $gds

    # The .mag views lose the implant hints that these GDS files carry, so the
    # cells are read from GDS as read-only and gds write copies them unchanged.
    gds readonly true
    foreach master [masters_of $def] {
        set path build/gds/$master.gds
        if {![file exists $path]} {error "no GDS for $master: $path"}
        gds read $path
        if {$master ni [cellname list allcells]} {error "$path holds no cell $master"}
    }

    # Kit vias, then the block
    lef read $techlef
    def read $def
    if {"twindle_block" ni [cellname list allcells]} {error "$def gave no cell twindle_block"}
    load twindle_block

    # Without these, Magic draws implant shapes of its own between the cells in
    # the top cell. We keep the top cell to the routing, so the implants are the cells'.
    cif *hier write disable
    cif *array write disable
    gds write $gds
    if {![file exists $gds]} {error "Magic wrote no $gds"}
}

if {[catch {write_block $def $gds $techlef} message]} {
    puts stderr "gds: $message"
    exit 1
}
quit -noprompt
