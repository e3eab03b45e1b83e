# Usage: tclsh stage.tcl STEP ?ROUND?, from the running deck

set here [file dirname [file normalize [info script]]]
foreach part {cells grid measure deck flop} {
    source [file join $here $part.tcl]
}

proc characterise::stage_main {step {round 0}} {
    source plan.tcl
    if {[is_flop $plan]} {
        flop_stage $plan $step $round
        return
    }
    switch -- $step {
        prerun {
            set values [read_measures run.log [dc_names $plan] dc_end]
            set transients [prerun_transients $plan [drive_currents $plan $values]]
            set lines {}
            foreach transient $transients {
                lappend lines {*}[transient_commands $plan $transient]
            }
            write_script prerun.cmd [concat $lines {"echo prerun_end"}]
        }
        sweep {
            set lines {}
            foreach transient [sweep_transients $plan [prerun_from_log $plan run.log]] {
                lappend lines {*}[transient_commands $plan $transient]
            }
            lappend lines {*}[leakage_commands $plan] "echo characterise_end"
            write_script sweep.cmd $lines
        }
        default {error "characterise: unknown stage $step"}
    }
}

if {[catch {characterise::stage_main {*}$argv} message]} {
    puts "Error: $message"
    exit 1
}
