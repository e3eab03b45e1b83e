# Sign-off configuration reader

namespace eval characterise {}

# Strict TOML subset reader
proc characterise::read_toml {path} {
    if {[catch {open $path r} channel]} {
        error "characterise: cannot read $path"
    }
    set lines [split [read $channel] \n]
    close $channel

    set tables [list {} [dict create]]
    set number 0
    set pending {}
    foreach line $lines {
        incr number
        set line [strip_comment $line]
        if {$pending ne ""} {
            append pending " " $line
            if {[bracket_depth $pending] > 0} continue
            set line $pending
            set pending {}
        }
        set line [string trim $line]
        if {$line eq ""} continue
        if {[regexp {^\[\[\s*([A-Za-z0-9_.-]+)\s*\]\]$} $line -> name]
            || [regexp {^\[\s*([A-Za-z0-9_.-]+)\s*\]$} $line -> name]} {
            lappend tables $name [dict create]
            continue
        }
        if {![regexp {^([A-Za-z0-9_-]+)\s*=\s*(.*)$} $line -> key value]} {
            error "characterise: $path:$number does not parse: $line"
        }
        if {[bracket_depth $value] > 0} {
            set pending $line
            continue
        }
        if {[catch {toml_value $value} parsed]} {
            error "characterise: $path:$number: $parsed"
        }
        set entries [lindex $tables end]
        dict set entries $key $parsed
        lset tables end $entries
    }
    if {$pending ne ""} {
        error "characterise: $path ends inside an array"
    }
    return $tables
}

proc characterise::strip_comment {line} {
    set quoted 0
    for {set at 0} {$at < [string length $line]} {incr at} {
        set char [string index $line $at]
        if {$char eq "\""} {set quoted [expr {!$quoted}]}
        if {$char eq "#" && !$quoted} {return [string range $line 0 [expr {$at - 1}]]}
    }
    return $line
}

proc characterise::bracket_depth {text} {
    set text [regsub -all {"[^"]*"} $text {}]
    return [expr {[regexp -all {\[} $text] - [regexp -all {\]} $text]}]
}

proc characterise::toml_value {text} {
    set text [string trim $text]
    if {[regexp {^"([^"\\]*)"$} $text -> inner]} {return $inner}
    if {$text eq "true" || $text eq "false"} {return [expr {$text eq "true"}]}
    if {[string is double -strict $text]} {return $text}
    if {[regexp {^\[(.*)\]$} $text -> inner]} {
        set items {}
        foreach item [split_array $inner] {
            lappend items [toml_value $item]
        }
        return $items
    }
    error "value '$text' is not read here"
}

proc characterise::split_array {text} {
    set items {}
    set item {}
    set quoted 0
    foreach char [split $text {}] {
        if {$char eq "\""} {set quoted [expr {!$quoted}]}
        if {$char eq "," && !$quoted} {
            lappend items $item
            set item {}
            continue
        }
        append item $char
    }
    lappend items $item
    set kept {}
    foreach item $items {
        if {[string trim $item] ne ""} {lappend kept [string trim $item]}
    }
    return $kept
}

# Corners of the limits file
proc characterise::corners {path} {
    set corners {}
    foreach {table entries} [read_toml $path] {
        if {$table ne "corner"} continue
        foreach key {name process vdd temp} {
            if {![dict exists $entries $key]} {
                error "characterise: a \[\[corner\]\] of $path has no $key"
            }
        }
        if {[dict get $entries process] ni {tt ss ff sf fs}} {
            error "characterise: corner [dict get $entries name] has process [dict get $entries process]"
        }
        lappend corners [dict filter $entries key name process vdd temp]
    }
    if {[llength $corners] == 0} {
        error "characterise: $path has no \[\[corner\]\]"
    }
    return $corners
}

proc characterise::library_cells {path} {
    foreach {table entries} [read_toml $path] {
        if {$table eq "library" && [dict exists $entries cells]} {
            set cells [dict get $entries cells]
            if {[llength $cells] == 0} {error "characterise: $path lists no cells"}
            return $cells
        }
    }
    error "characterise: $path has no \[library\] cells"
}
