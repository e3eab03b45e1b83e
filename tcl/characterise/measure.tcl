# Measures from an ngspice log

namespace eval characterise {}

# The log must hold the marker line, which the deck echoes once the measures
# before it are done, so a log cut short is refused. A measure that failed, is
# missing, appears twice or is no number is an error, and never read as zero.
proc characterise::read_measures {path names marker} {
    return [measures_in [log_lines $path] $names $marker $path]
}

proc characterise::log_lines {path} {
    if {[catch {open $path r} channel]} {
        error "characterise: cannot read $path"
    }
    set text [read $channel]
    close $channel
    return [split $text \n]
}

# The same, from lines read once, which a flop's bisection reads round by round
proc characterise::measures_in {lines names marker path} {
    set end [lsearch -exact [lmap line $lines {string trim $line}] $marker]
    if {$end < 0} {
        error "characterise: $path is cut short: no line $marker"
    }
    set lines [lrange $lines 0 $end]

    # ngspice errors
    foreach line $lines {
        if {[regexp {^\s*(Error|ERROR|Fatal)\b|simulation\(s\) aborted|Timestep too small|doAnalyses:} $line]
            && ![regexp {^\s*Error: measure\s} $line]} {
            error "characterise: ngspice failed in $path: [string trim $line]"
        }
    }

    # Measure values
    set wanted [dict create]
    foreach name $names {dict set wanted [string tolower $name] $name}
    set found [dict create]
    foreach line $lines {
        if {[regexp -nocase {^\s*\.?meas(?:ure)?\s+\w+\s+(\w+)\s.*failed!} $line -> name]
            || [regexp -nocase {^\s*Error: measure\s+(\w+)} $line -> name]} {
            set name [string tolower $name]
            if {[dict exists $wanted $name]} {
                error "characterise: measure [dict get $wanted $name] did not trigger in $path"
            }
            continue
        }
        if {![regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S*)} $line -> name value]} continue
        set name [string tolower $name]
        if {![dict exists $wanted $name]} continue
        set name [dict get $wanted $name]
        if {![string is double -strict $value] || [string match -nocase *nan* $value]
            || [string match -nocase *inf* $value]} {
            error "characterise: measure $name in $path is '$value', which is no number"
        }
        if {[dict exists $found $name]} {
            error "characterise: measure $name appears twice in $path"
        }
        dict set found $name [expr {double($value)}]
    }
    foreach name $names {
        if {![dict exists $found $name]} {
            error "characterise: $path has no measure $name"
        }
    }
    return $found
}
