# Routing benchmark log reader

package require tcltest
namespace import ::tcltest::*
configure -verbose {pass body error}

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tests lib.tcl]
source [file join $root block benchmark_report.tcl]

set cases [file join $root tests cases]
set scratch [file join $root build benchmark_test]
file delete -force $scratch
file mkdir $scratch

proc figures {name} {
    set found [benchmark::read_log [file join $::cases benchmark_${name}_log.txt]]
    lmap key {utilization iterations first_violations violations access_points pins_without route_seconds} {
        dict get $found $key
    }
}

proc refused {name} {
    list [catch {figures $name} message] $message
}

# Logs that read
test kit-log {a complete log cut to the lines the reader needs} -body {
    figures kit
} -result {0.719 4 6 0 162 0 10.5}

test first-falling {the first iteration's count when it is the largest} -body {
    lrange [figures falling] 1 3
} -result {4 30 0}

test first-rising {the first iteration's count when it is the smallest} -body {
    lrange [figures rising] 1 3
} -result {4 2 0}

# Logs that must not read
test missing-log {a log that is not there} -body {
    refused no_such
} -match glob -result {1 {*cannot read*}}

test no-router-summary {no line with the violations the router left} -body {
    refused no_summary
} -match glob -result {1 {*no line for violations left}}

test routing-not-complete {no line that detailed routing completed} -body {
    refused no_complete
} -match glob -result {1 {*a router summary without completed routing}}

test routing-cut-off {a log that ends in an iteration} -body {
    refused cut
} -match glob -result {1 {*detailed routing did not complete}}

test garbled-violations {a violation count that is not a number} -body {
    refused garbled_violations
} -match glob -result {1 {*violations is not a whole number: '6x'}}

test garbled-access {an access point count that is not a whole number} -body {
    refused garbled_access
} -match glob -result {1 {*stdCellValidViaAp is not a whole number: '1e2'}}

test garbled-time {a route time that is not a number} -body {
    refused garbled_time
} -match glob -result {1 {*route time is not a number: '10,5'}}

test no-pin-access {no pin access summary} -body {
    refused no_access
} -match glob -result {1 {*a router iteration before pin access}}

test short-pin-access {a pin access summary without its planar count} -body {
    refused short_access
} -match glob -result {1 {*pin access summary has no #stdCellValidPlanarAp}}

test no-first-count {the first iteration without its violation count} -body {
    refused no_first
} -match glob -result {1 {*iteration 0 has no violation count}}

test skipped-iteration {an iteration number that skips one} -body {
    refused skipped_iteration
} -match glob -result {1 {*iteration 2 follows iteration 0}}

test left-mismatch {a router summary that differs from the last iteration} -body {
    refused left_mismatch
} -match glob -result {1 {*left 3 violations, but its last iteration counted 0}}

test no-utilization {no utilization line} -body {
    refused no_utilization
} -match glob -result {1 {*no line for effective utilization}}

# Table
test table {both runs side by side, in markdown and CSV} -body {
    set kit [benchmark::read_log [file join $cases benchmark_kit_log.txt]]
    set falling [benchmark::read_log [file join $cases benchmark_falling_log.txt]]
    lassign [benchmark::table $falling $kit] markdown csv
    list [lindex [split $markdown \n] 4] [lindex [split $csv \n] 3]
} -result {{| Violations after the first iteration | 30 | 6 |} first_violations,30,6}

test report-files {the script writes routing.md and routing.csv} -body {
    foreach library {ours kit} {
        file mkdir [file join $scratch written $library]
        file copy -force [file join $cases benchmark_kit_log.txt] [file join $scratch written $library flow.log]
    }
    exec [info nameofexecutable] [file join $root block benchmark_report.tcl] [file join $scratch written]
    list [llength [split [string trim [read_text [file join $scratch written routing.csv]]] \n]] \
        [string match "# Routing benchmark*| Route time (s) | 10.5 | 10.5 |*" [read_text [file join $scratch written routing.md]]]
} -result {9 1}

test report-refused {the script fails when one run's log is missing} -body {
    file mkdir [file join $scratch half kit]
    file copy -force [file join $cases benchmark_kit_log.txt] [file join $scratch half kit flow.log]
    list [catch {exec [info nameofexecutable] [file join $root block benchmark_report.tcl] [file join $scratch half]} message] \
        [string match "*cannot read*ours*flow.log*" $message] [file exists [file join $scratch half routing.md]]
} -result {1 1 0}

cleanupTests
