# Usage: tclsh block/benchmark_report.tcl FOLDER (reads FOLDER/ours/flow.log and FOLDER/kit/flow.log)

namespace eval benchmark {
    variable figures {
        utilization        "Effective utilization"
        iterations         "Detailed router iterations"
        first_violations   "Violations after the first iteration"
        violations         "Violations left"
        access_points      "Valid access points"
        pins_without       "Pins without an access point"
        route_seconds      "Route time (s)"
    }
}

proc benchmark::integer {path label text} {
    if {![regexp {^\d+$} $text]} {error "benchmark: $path: $label is not a whole number: '$text'"}
    return [expr {$text}]
}

proc benchmark::decimal {path label text} {
    if {![regexp {^\d+(\.\d+)?$} $text]} {error "benchmark: $path: $label is not a number: '$text'"}
    return [expr {double($text)}]
}

# Figures of one benchmark log. A missing or garbled line is an error, not a zero.
proc benchmark::read_log {path} {
    if {[catch {open $path r} channel]} {error "benchmark: cannot read $path"}
    set lines [split [read $channel] \n]
    close $channel

    set found [dict create]
    set access {}
    set state before
    set iteration -1
    set counted -1
    foreach line $lines {
        switch -regexp -matchvar match -- $line {
            {IFP-0104\] Effective utilization:\s*(\S*)} {
                dict set found utilization [decimal $path utilization [lindex $match 1]]
            }
            {DRT-0165\] Start pin access} {
                if {$state ne "before"} {error "benchmark: $path: a second pin access"}
                set state access
            }
            {^#(stdCell\w+)\s*=\s*(\S*)$} {
                if {$state ne "access"} {error "benchmark: $path: [lindex $match 1] outside the pin access summary"}
                dict set access [lindex $match 1] [integer $path [lindex $match 1] [lindex $match 2]]
            }
            {DRT-0166\] Complete pin access} {
                if {$state ne "access"} {error "benchmark: $path: pin access ends without its start"}
                foreach key {stdCellValidPlanarAp stdCellValidViaAp stdCellPinNoAp} {
                    if {![dict exists $access $key]} {error "benchmark: $path: the pin access summary has no #$key"}
                }
                dict set found access_points \
                    [expr {[dict get $access stdCellValidPlanarAp] + [dict get $access stdCellValidViaAp]}]
                dict set found pins_without [dict get $access stdCellPinNoAp]
                set state accessed
            }
            {DRT-0195\] Start (\S+) \S.* iteration} {
                if {$state ne "accessed"} {error "benchmark: $path: a router iteration before pin access"}
                if {![regexp {^(\d+)(st|nd|rd|th)$} [lindex $match 1] -> number]} {
                    error "benchmark: $path: iteration number does not parse: [string trim $line]"
                }
                if {$number != $iteration + 1} {error "benchmark: $path: iteration $number follows iteration $iteration"}
                if {$counted != $iteration} {error "benchmark: $path: iteration $iteration has no violation count"}
                set iteration $number
            }
            {DRT-0199\]\s+Number of violations = (\S*)$} {
                if {$iteration < 0 || $counted == $iteration} {error "benchmark: $path: a violation count outside an iteration"}
                if {[string index [lindex $match 1] end] ne "."} {error "benchmark: $path: violation count does not parse: [string trim $line]"}
                set count [integer $path "violations" [string range [lindex $match 1] 0 end-1]]
                if {$iteration == 0} {dict set found first_violations $count}
                set last $count
                set counted $iteration
            }
            {DRT-0198\] Complete detail routing} {
                if {$iteration < 0 || $counted != $iteration} {error "benchmark: $path: routing completes without a counted iteration"}
                dict set found iterations [expr {$iteration + 1}]
                set state routed
            }
            {^benchmark: route took (\S*) s$} {
                dict set found route_seconds [decimal $path "route time" [lindex $match 1]]
            }
            {^benchmark: the router left (\S*) violations$} {
                if {$state ne "routed"} {error "benchmark: $path: a router summary without completed routing"}
                set left [integer $path "violations left" [lindex $match 1]]
                if {$left != $last} {error "benchmark: $path: the router left $left violations, but its last iteration counted $last"}
                dict set found violations $left
            }
        }
    }

    if {$state ne "routed"} {error "benchmark: $path: detailed routing did not complete"}
    variable figures
    foreach {key label} $figures {
        if {![dict exists $found $key]} {error "benchmark: $path has no line for [string tolower $label]"}
    }
    return $found
}

# Table of both runs
proc benchmark::table {ours kit} {
    variable figures
    set markdown [list "| Figure | Twindle | Kit (sky130_fd_sc_hd) |" "|---|---|---|"]
    set csv [list "figure,twindle,kit"]
    foreach {key label} $figures {
        lappend markdown "| $label | [dict get $ours $key] | [dict get $kit $key] |"
        lappend csv "$key,[dict get $ours $key],[dict get $kit $key]"
    }
    return [list [join $markdown \n] [join $csv \n]]
}

proc benchmark::write {folder} {
    set ours [read_log [file join $folder ours flow.log]]
    set kit [read_log [file join $folder kit flow.log]]
    lassign [table $ours $kit] markdown csv

    set channel [open [file join $folder routing.md] w]
    puts $channel "# Routing benchmark\n"
    puts $channel "Generated by tclsh block/benchmark_report.tcl (make benchmark) from ours/flow.log and kit/flow.log.\n"
    puts $channel $markdown
    close $channel
    set channel [open [file join $folder routing.csv] w]
    puts $channel "# Generated by tclsh block/benchmark_report.tcl (make benchmark); do not edit"
    puts $channel $csv
    close $channel
    return $markdown
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh block/benchmark_report.tcl FOLDER"
        exit 2
    }
    if {[catch {benchmark::write [lindex $argv 0]} message]} {
        puts stderr $message
        exit 1
    }
    puts $message
}
