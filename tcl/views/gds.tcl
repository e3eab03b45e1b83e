# Run by Magic with the kit's sky130A.magicrc, from the repository root, with OUT naming the GDS

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root tcl cells.tcl]

proc write_library {gds} {
    file delete $gds

    # Cells read-only from GDS
    gds readonly true
    foreach cell [cell_table::names] {
        set path build/gds/$cell.gds
        if {![file exists $path]} {error "no GDS for $cell: $path"}
        gds read $path
        if {$cell ni [cellname list allcells]} {error "$path holds no cell $cell"}
    }

    # The holder places every cell once and names the GDS library. gds library
    # leaves the holder out, so every cell is a top-level cell of the file.
    load twindle
    box values 0 0 0 0
    foreach cell [cell_table::names] {getcell $cell}
    gds library true
    gds write $gds
    if {![file exists $gds]} {error "Magic wrote no $gds"}
}

if {[catch {write_library $env(OUT)} message]} {
    puts stderr "library gds: $message"
    exit 1
}
quit -noprompt
