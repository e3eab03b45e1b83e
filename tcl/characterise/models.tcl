# Kit model sections for the characterisation decks

# The kit's corner sections include the continuous models (every fet of the
# library, with its parameters) and then the legacy discrete ones (RF
# devices, vpp capacitors, SONOS and SRAM cells). Reading the discrete files
# takes ngspice about 8 s of each run, and no cell of ours uses them, so the
# decks read a copy of each section with only its parameters and its
# continuous includes. A device outside that set stops ngspice with an
# unknown subcircuit, so it cannot pass unnoticed.
proc characterise::continuous_section {library process} {
    if {[catch {open $library r} channel]} {
        error "characterise: cannot read $library"
    }
    set text [read $channel]
    close $channel
    set folder [file dirname [file normalize $library]]

    set lines {}
    set inside 0
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {!$inside} {
            if {[regexp {^\.lib\s+(\S+)$} $line -> section] && $section eq $process} {
                set inside 1
            }
            continue
        }
        if {$line eq "" || [string index $line 0] eq "*"} continue
        if {[regexp {^\.endl\M} $line]} {
            if {[lsearch -glob $lines {.include "*/continuous/models_fet.spice"}] < 0} {
                error "characterise: section $process of $library does not include the continuous fet models"
            }
            return $lines
        }
        if {[regexp {^\.param\s} $line]} {
            lappend lines $line
        } elseif {[regexp {^\.include\s+"?([^"\s]+)"?$} $line -> path]} {
            if {[lindex [file split $path] 0] eq "continuous"} {
                lappend lines ".include \"[file join $folder $path]\""
            }
        } else {
            error "characterise: $library line $number in section $process is neither a parameter nor an include: $line"
        }
    }
    error "characterise: $library has no whole section $process"
}

# One library file with a section for each process
proc characterise::write_models {library processes path} {
    set lines {}
    foreach process [lsort -unique $processes] {
        lappend lines ".lib $process" {*}[continuous_section $library $process] ".endl $process"
    }
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}
