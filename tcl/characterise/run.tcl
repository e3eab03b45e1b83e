# Library Liberty and Verilog

set here [file dirname [file normalize [info script]]]
foreach part {cells config grid measure deck flop results liberty verilog pool models} {
    source [file join $here $part.tcl]
}

namespace eval characterise {
    variable root [file normalize [file join $here .. ..]]
    variable out build/characterise
}

# LEF macro area and pins
proc characterise::lef_facts {path} {
    if {[catch {open $path r} channel]} {
        error "characterise: cannot read $path"
    }
    set text [read $channel]
    close $channel
    set sizes [regexp -all -inline -line {^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;} $text]
    if {[llength $sizes] != 3} {
        error "characterise: $path needs exactly one SIZE line that parses"
    }
    lassign $sizes -> width height
    set pins {}
    foreach {-> pin} [regexp -all -inline -line {^\s*PIN\s+(\S+)} $text] {
        lappend pins $pin
    }
    return [dict create area [expr {$width * $height}] pins $pins]
}

# Physical cell supplies
proc characterise::supplies_of {cell lef_pins} {
    variable supplies
    set ports [dict get [cell $cell] ports]
    if {[lsort $ports] ne [lsort $lef_pins]} {
        error "characterise: $cell has ports {$ports} in the cell table but pins {$lef_pins} in its LEF"
    }
    foreach port $ports {
        if {![dict exists $supplies $port]} {
            error "characterise: $cell has port $port, which is no supply, and no signal in the cell table"
        }
    }
    set found {}
    dict for {port facts} $supplies {
        if {$port in $ports} {dict set found $port $facts}
    }
    return $found
}

proc characterise::main {arguments} {
    variable root
    variable out
    cd $root
    if {![info exists ::env(PDK_ROOT)]} {
        error "characterise: PDK_ROOT is not set"
    }
    set install 0
    set slots [processor_count]
    set config signoff/twindle.toml
    while {[llength $arguments] > 0} {
        set arguments [lassign $arguments option]
        switch -- $option {
            -install {set install 1}
            -config {set arguments [lassign $arguments config]}
            -jobs {
                set arguments [lassign $arguments value]
                if {![string is integer -strict $value] || $value < 1} {
                    error "characterise: -jobs takes a count"
                }
                set slots $value
            }
            default {error "characterise: unknown option $option"}
        }
    }
    set library [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]

    set start [clock milliseconds]
    set corners [corners signoff/twindle.limits.toml]
    set models [file join $out models.spice]
    write_models $library [lmap corner $corners {dict get $corner process}] $models
    set cells [library_cells $config]

    # Cell areas and ports
    set facts {}
    set simulated {}
    foreach cell $cells {
        set kind [cell_kind $cell]
        set lef [lef_facts build/lef/$cell.lef]
        dict set facts $cell [dict create kind $kind area [dict get $lef area] lef_pins [dict get $lef pins]]
        if {$kind ne "physical"} {lappend simulated $cell}
    }
    if {[llength $simulated] > 0} {
        puts "signoff extract $config $simulated"
        exec signoff extract $config {*}$simulated >@ stdout 2>@ stderr
    }

    # Views of an earlier run are deleted first, so a failed run leaves none
    # behind to be compared.
    file mkdir $out
    file delete -force [file join $out lib] [file join $out verilog]
    # A flop's jobs take several times a logic cell's, so they start first.
    set folders {}
    set plans {}
    set flops [lmap cell $simulated {expr {[cell_kind $cell] eq "flop" ? $cell : [continue]}}]
    foreach cell [concat $flops [lmap cell $simulated {expr {$cell in $flops ? [continue] : $cell}}]] {
        set netlist build/extracted/$cell.spice
        set ports [netlist_ports $netlist $cell]
        set row [cell $cell]
        set loads [expr {[dict exists $row loads] ? [dict get $row loads] : {}}]
        set parts [expr {$cell in $flops ? $characterise::parts : {{}}}]
        foreach part $parts {
            foreach corner $corners {
                set folder [file join $out $cell [dict get $corner name] {*}$part]
                set plan [plan $cell $corner $ports $loads [relative_path $netlist $folder] [relative_path $models $folder]]
                if {$part ne ""} {dict set plan part $part}
                write_job $folder $plan [relative_path tcl/characterise/stage.tcl $folder]
                lappend folders $folder
                dict set plans $folder $plan
            }
        }
    }
    puts "running [llength $folders] ngspice jobs, $slots at a time"
    set failed [run_jobs $folders $slots]

    # Job figures
    set problems {}
    dict for {folder message} $failed {
        lappend problems "$folder: ngspice failed ($message); see $folder/run.log"
    }
    set entries {}
    foreach folder $folders {
        if {[dict exists $failed $folder]} continue
        set plan [dict get $plans $folder]
        if {[catch {job_results $plan [file join $folder run.log]} results]} {
            lappend problems "$folder: $results"
            continue
        }
        set key [list [dict get $plan corner name] [dict get $plan cell]]
        if {[dict exists $entries {*}$key]} {
            if {[catch {merged_parts [dict get $entries {*}$key results] $results} results]} {
                lappend problems "$folder: $results"
                continue
            }
        }
        dict set entries {*}$key [dict create plan $plan results $results supplies [dict get $plan supplies]]
    }
    if {[llength $problems] > 0} {
        error "characterise: [join $problems \n]"
    }

    # Liberty of each corner
    file mkdir [file join $out lib] [file join $out verilog]
    set written {}
    foreach corner $corners {
        set name [dict get $corner name]
        set library {}
        foreach cell $cells {
            set entry [dict create kind [dict get $facts $cell kind] area [dict get $facts $cell area]]
            if {[dict get $facts $cell kind] eq "physical"} {
                dict set entry supplies [supplies_of $cell [dict get $facts $cell lef_pins]]
            } else {
                set entry [dict merge $entry [dict get $entries $name $cell]]
            }
            lappend library $cell $entry
        }
        set path [file join $out lib [library_name $corner].lib]
        write_text $path [liberty_text $corner $library]
        lappend written $path
    }

    # Verilog at the tt corner
    set typical {}
    foreach corner $corners {
        if {[dict get $corner process] eq "tt"} {set typical $corner; break}
    }
    if {$typical eq ""} {error "characterise: the limits file has no tt corner"}
    set library [read_liberty [file join $out lib [library_name $typical].lib]]
    foreach group [liberty_groups $library cell] {
        set cell [lindex [dict get $group names] 0]
        set path [file join $out verilog $cell.v]
        write_text $path [verilog_text $group [dict get $typical name]]
        lappend written $path
    }

    # Sample delays for the log
    foreach corner $corners {
        set name [dict get $corner name]
        foreach cell $simulated {
            set results [dict get $entries $name $cell results]
            set loads [dict get $entries $name $cell plan loads]
            foreach arc [dict get $results arcs] {
                set tables [dict get $arc tables]
                puts [format "%s %s %s to %s at slew %.3g s and %g fF: cell_rise %.4g s, cell_fall %.4g s" \
                    $name $cell [dict get $arc related] [dict get $arc output] [lindex [dict get $results slews] 3] \
                    [lindex $loads 3] [lindex [dict get $tables rise delay] 3 3] [lindex [dict get $tables fall delay] 3 3]]
            }
            if {[dict exists $results constraints]} {
                puts [constraint_summary $name $cell [dict get $results slews] [dict get $results constraints]]
            }
        }
    }

    if {$install} {
        foreach path $written {
            set target [file join [lindex [file split $path] end-1] [file tail $path]]
            file copy -force $path $target
            puts "installed $target"
        }
    }
    puts [format "characterised %d cells at %d corners in %.1f s" [llength $cells] [llength $corners] \
        [expr {([clock milliseconds] - $start) / 1000.0}]]
}

# Setup, hold and pulse widths of a flop at the middle of its grid
proc characterise::constraint_summary {corner cell slews constraints} {
    variable constraint_entries
    set entry [lindex $constraint_entries [expr {[llength $constraint_entries] / 2}]]
    set parts {}
    foreach kind {setup hold} {
        foreach edge {rise fall} {
            lappend parts [format "%s %s %.4g s" $kind $edge [dict get $constraints $kind $edge $entry $entry value]]
        }
    }
    foreach edge {rise fall} level {high low} {
        lappend parts [format "pulse %s %.4g s" $level [dict get $constraints pulse $edge value]]
    }
    return [format "%s %s at clock and data slew %.3g s: %s" $corner $cell [lindex $slews $entry] [join $parts {, }]]
}

proc characterise::write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

if {[catch {characterise::main $argv} message]} {
    puts stderr $message
    exit 1
}
