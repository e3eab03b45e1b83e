# Readers shared by the test suites

package require json

# string is double takes nan and inf, so numbers are matched here
proc is_number {text} {
    regexp {^[+-]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][+-]?[0-9]+)?$} $text
}

# Exit status and message of a script, for cases that must fail
proc failure {script} {
    list [catch {uplevel 1 $script} message] $message
}

proc read_text {path} {
    if {[catch {open $path r} channel]} {
        error "cannot read $path"
    }
    set text [read $channel]
    close $channel
    return $text
}

# One subcircuit of a netlist, comments left out
proc subcircuit {path name} {
    set lines {}
    set inside 0
    foreach line [split [read_text $path] \n] {
        if {[regexp "^\\.subckt $name\\s" $line]} {set inside 1}
        if {$inside && ![regexp {^\s*(\*|$)} $line]} {lappend lines [string trim $line]}
        if {$inside && [regexp {^\.ends} $line]} {return $lines}
    }
    error "$path has no whole subcircuit $name"
}

# Width and height of the one macro in a LEF file
proc lef_size {path} {
    set text [read_text $path]
    set lines [regexp -all -inline -line {^\s*SIZE\M.*$} $text]
    if {[llength $lines] == 0} {error "$path has no SIZE line"}
    if {[llength $lines] > 1} {error "$path has [llength $lines] SIZE lines"}
    set line [lindex $lines 0]
    if {![regexp {^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;\s*$} $line -> width height]
        || ![is_number $width] || ![is_number $height]} {
        error "$path: SIZE line does not parse: [string trim $line]"
    }
    return [list $width $height]
}

proc lef_site {path} {
    set text [read_text $path]
    if {![regexp -line {^\s*SITE\s+(\S+)\s*;} $text -> site]} {
        error "$path has no SITE line"
    }
    return $site
}

# The [library] cells list of a signoff configuration, read by the cell table's reader
source [file join [file dirname [info script]] .. tcl cells.tcl]

proc config_cells {path} {
    return [dict keys [cell_table::config_cells $path]]
}

# Pin names of a schematic's ipin, opin and iopin instances, in file order
proc schematic_pins {path} {
    set pins {}
    foreach line [split [read_text $path] \n] {
        if {![regexp {^C \{(?:\S*/)?(?:i|o|io)pin\.sym\}} $line]} continue
        if {![regexp {\mlab=([^\s\}]+)} $line -> pin]} {error "$path: a pin without a label: $line"}
        lappend pins $pin
    }
    if {[llength $pins] == 0} {error "$path has no pins"}
    return $pins
}

# Ports of a symbol in the order of its format line. A pin (@@NAME) must be
# drawn as a pin box, and a supply (@NAME) must have a value in the template.
proc symbol_ports {path} {
    set text [read_text $path]
    if {![regexp -line {^format="([^"]*)"$} $text -> format]} {error "$path has no format line"}
    if {![regexp -line {^template="([^"]*)"$} $text -> template]} {error "$path has no template line"}
    set boxes {}
    foreach line [regexp -all -inline -line {^B 5 .*$} $text] {
        if {![regexp {^B 5( -?[0-9.]+){4} \{name=(\w+) dir=(?:in|out|inout)\}$} $line -> corner pin]} {
            error "$path: pin does not parse: $line"
        }
        lappend boxes $pin
    }
    set tokens [regexp -all -inline {\S+} $format]
    if {[lindex $tokens 0] ne "@name" || ![string match @prefix* [lindex $tokens end]]} {
        error "$path: format line does not parse: $format"
    }
    set ports {}
    foreach token [lrange $tokens 1 end-1] {
        if {[regexp {^@@(\w+)$} $token -> pin]} {
            if {$pin ni $boxes} {error "$path: $pin is in the format line but has no pin box"}
        } elseif {[regexp {^@(\w+)$} $token -> pin]} {
            if {![regexp "(?:^| )$pin=\\S" $template]} {error "$path: $pin has no value in the template"}
        } else {
            error "$path: format token $token does not parse"
        }
        lappend ports $pin
    }
    foreach pin $boxes {
        if {$pin ni $ports} {error "$path: pin box $pin is not in the format line"}
    }
    return $ports
}

# What differs between a symbol's ports and its schematic's pins
proc symbol_differences {schematic symbol} {
    set pins [schematic_pins $schematic]
    set ports [symbol_ports $symbol]
    if {[lsort $pins] ne [lsort $ports]} {
        return [list "[file tail $symbol] has {$ports}, the schematic {$pins}"]
    }
    if {$pins ne $ports} {
        return [list "[file tail $symbol] orders its ports {$ports}, the schematic {$pins}"]
    }
    return {}
}

# Every cell of a folder of schematics against its symbol
proc folder_symbol_differences {folder cells} {
    set differences {}
    foreach cell $cells {
        set symbol [file join $folder $cell.sym]
        if {![file exists $symbol]} {
            lappend differences "$cell has no symbol in $folder"
            continue
        }
        lappend differences {*}[symbol_differences [file join $folder $cell.sch] $symbol]
    }
    return $differences
}

# The structures of a GDS file, each with the structures it places
proc gds_structures {path} {
    if {[catch {open $path rb} channel]} {error "cannot read $path"}
    set data [read $channel]
    close $channel
    set structures [dict create]
    set position 0
    set first 1
    set ended 0
    set structure ""
    while {$position + 4 <= [string length $data]} {
        binary scan $data @${position}Sucuc length type datatype
        if {$length < 4 || $position + $length > [string length $data]} {
            error "$path: record at byte $position does not parse"
        }
        set body [string trimright [string range $data [expr {$position + 4}] [expr {$position + $length - 1}]] \0]
        if {$first && $type != 0} {error "$path does not begin with a GDS header"}
        set first 0
        switch -- $type {
            6 {set structure $body; dict set structures $structure {}}
            18 {
                if {$structure eq ""} {error "$path places a cell outside any structure"}
                dict lappend structures $structure $body
            }
            4 {set ended 1; break}
        }
        incr position $length
    }
    if {!$ended} {error "$path ends without ENDLIB"}
    return $structures
}

proc report_figure {path name} {
    set text [read_text $path]
    if {[catch {json::json2dict $text} report]} {
        error "$path does not parse as JSON"
    }
    if {![dict exists $report figures $name]} {
        error "$path has no figure $name"
    }
    set value [dict get $report figures $name]
    if {![is_number $value]} {
        error "$path: figure $name = '$value' is not a number"
    }
    return $value
}

# One value of signoff's spec/values.csv, by row and corner
proc spec_value {path row corner} {
    set found {}
    foreach line [lrange [split [read_text $path] \n] 1 end] {
        if {$line eq ""} continue
        set fields [split $line ,]
        if {[llength $fields] != 5} {error "$path: line does not parse: $line"}
        if {[lindex $fields 0] eq $row && [lindex $fields 1] eq $corner} {
            lappend found [lindex $fields 2]
        }
    }
    if {[llength $found] != 1} {error "$path has [llength $found] values of $row at $corner"}
    set value [lindex $found 0]
    if {![is_number $value]} {error "$path: $row at $corner = '$value' is not a number"}
    return $value
}

# One field of our primitives.csv, by primitive and corner
proc primitive_value {path primitive corner field} {
    set lines [lsearch -all -inline -not -regexp [split [read_text $path] \n] {^(#|$)}]
    set header [split [lindex $lines 0] ,]
    set column [lsearch -exact $header $field]
    if {$column < 0} {error "$path has no column $field"}
    set found {}
    foreach line [lrange $lines 1 end] {
        set fields [split $line ,]
        if {[llength $fields] != [llength $header]} {error "$path: line does not parse: $line"}
        if {[lindex $fields 0] eq $primitive && [lindex $fields 1] eq $corner} {
            lappend found [lindex $fields $column]
        }
    }
    if {[llength $found] != 1} {error "$path has [llength $found] rows of $primitive at $corner"}
    return [lindex $found 0]
}

# The figures of one 'signoff sim' line: BENCH CORNER: name=value, ...
proc sim_figures {text bench corner} {
    set pattern "^$bench $corner: (.*)\$"
    set found {}
    foreach line [split $text \n] {
        if {[regexp $pattern $line -> body]} {lappend found $body}
    }
    if {[llength $found] != 1} {error "no single line of $bench at $corner in the output"}
    set figures {}
    foreach pair [split [lindex $found 0] ,] {
        if {![regexp {^\s*(\w+)=(\S+)\s*$} $pair -> name value] || ![is_number $value]} {
            error "figure does not parse: '$pair'"
        }
        dict set figures $name $value
    }
    return $figures
}

# A copy of signoff/twindle.toml for a study, with one change or none. The
# copy has a name of its own because signoff keeps one run at a time in each
# configuration's folder, and make test runs the whole sign-off beside these.
proc scratch_config {path {pattern ""} {replacement ""}} {
    set text [read_text signoff/twindle.toml]
    if {$pattern ne "" && ![regsub $pattern $text $replacement text]} {
        error "signoff/twindle.toml has nothing that matches $pattern"
    }
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# A bench's own deck in signoff/twindle.toml, as a pattern for scratch_config:
# the deck of a deck bench, or the first deck of a bench of decks together
# with the decks after it, so that the replacement \1DECK" leaves DECK alone.
proc deck_pattern {bench} {
    return "(deck = \"|command = \"tclsh benches/decks\\.tcl )benches/$bench\\.sp\[^\"\]*\""
}

# One bench at one corner through signoff sim, without mismatch samples. It
# exits non-zero while any row of the configuration stays unmeasured, so the
# bench's own line decides, and without that line the case fails.
proc bench_figures {config bench corner} {
    catch {exec signoff sim $config $bench --corner $corner --samples 0 2>@1} output
    return [sim_figures $output $bench $corner]
}

# Every figure a bench printed, from the run's own log. signoff sim cuts its
# summary line short after 30 figures, and kit_compare prints 36.
proc log_figures {config bench corner} {
    catch {exec signoff sim $config $bench --corner $corner --samples 0 2>@1} output
    set name [file rootname [file tail $config]]
    return [run_log_figures [bench_log [file join build signoff $name.sim.$bench spec $bench $corner]]]
}

# The log of a run that holds every figure: run.log of a deck, and for a
# bench of decks command.log, as run.log holds its first deck alone. signoff
# empties the folder before each run, so only a bench of decks leaves a
# command.log.
proc bench_log {folder} {
    set path [file join $folder command.log]
    if {[file exists $path]} {return $path}
    return [file join $folder run.log]
}

proc run_log_figures {path} {
    set figures {}
    foreach line [split [read_text $path] \n] {
        if {![regexp {^(\w+)\s*=\s*(\S+)$} $line -> name value]} continue
        if {![is_number $value]} {error "$path: $name = '$value' is not a number"}
        dict set figures $name $value
    }
    if {[dict size $figures] == 0} {error "$path has no figure"}
    return $figures
}

proc write_lines {path lines} {
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

# Plain ngspice on one thread, in the deck's folder. A run that does not end
# has no figures to read. A measure that finds no crossing prints an error
# line, which a case that expects it passes in as tolerated.
proc ngspice_output {deck {tolerated {}}} {
    set folder [file dirname $deck]
    write_lines [file join $folder .spiceinit] {"set num_threads=1" "set ng_nomodcheck"}
    set here [pwd]
    cd $folder
    catch {exec ngspice -b [file tail $deck] 2>@1} output
    cd $here
    set errors [regexp -all -inline -line {^\s*(?:Error|error:).*$} $output]
    if {$tolerated ne ""} {
        set errors [lsearch -all -inline -not -regexp $errors $tolerated]
    }
    if {![regexp {Simulation executed} $output] || [llength $errors] > 0} {
        error "the run of $deck did not end: [string range $output end-300 end]"
    }
    return $output
}

# Figures printed as NAME = VALUE, each once
proc printed_figures {text} {
    set figures {}
    foreach line [split $text \n] {
        if {![regexp {^(\w+)\s*=\s*(\S+)\s*$} $line -> name value]} continue
        if {![is_number $value]} {error "$name = '$value' is not a number"}
        if {[dict exists $figures $name]} {error "$name is printed twice"}
        dict set figures $name $value
    }
    return $figures
}

# Process, supply and temperature of a corner of the locked limits
proc corner_of {name} {
    set text [read_text signoff/twindle.limits.toml]
    foreach block [lrange [split [string map {{[[corner]]} \x01} $text] \x01] 1 end] {
        set block [lindex [split [string map {"\n\[" \x02} $block] \x02] 0]
        if {![regexp -line {^name\s*=\s*"([^"]+)"} $block -> found] || $found ne $name} continue
        set corner [dict create name $name]
        foreach key {process vdd temp} {
            if {![regexp -line "^$key\\s*=\\s*\"?(\[A-Za-z0-9.+-\]+)\"?\\s*\$" $block -> value]} {
                error "corner $name has no $key"
            }
            dict set corner $key $value
        }
        return $corner
    }
    error "signoff/twindle.limits.toml has no corner $name"
}
