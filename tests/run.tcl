# Test driver for make test: unit suites, signoff on the cells, then the count

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root

if {![info exists env(PDK_ROOT)]} {
    puts "PDK_ROOT is not set"
    exit 1
}
set magicrc [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]

set passed 0
set failed 0
set failures {}

# Cases that fail today stay in the suites and are listed here with a reason
array set misses {}
if {[file exists tests/misses]} {
    set channel [open tests/misses r]
    foreach line [split [read $channel] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        set misses([lindex $line 0]) [lrange $line 1 end]
    }
    close $channel
}

proc count {name ok} {
    global passed failed failures misses
    if {[info exists misses($name)]} {
        if {$ok} {
            incr failed
            lappend failures "$name passes but is still listed in tests/misses"
        } else {
            puts "listed miss: $name ($misses($name))"
        }
        return
    }
    if {$ok} {
        incr passed
    } else {
        incr failed
        lappend failures $name
    }
}

# Streams a command's output and returns it with the exit status
proc run {command} {
    set channel [open |[concat $command [list < /dev/null 2>@1]] r]
    set output {}
    while {[gets $channel line] >= 0} {
        puts $line
        flush stdout
        lappend output $line
    }
    return [list [status_of $channel] $output]
}

proc status_of {channel} {
    if {[catch {close $channel} message options]} {
        set code [lindex [dict get $options -errorcode] 0]
        return [expr {$code eq "CHILDSTATUS" ? [lindex [dict get $options -errorcode] 2] : 1}]
    }
    return 0
}

# A tcltest suite counts case by case; a suite that ends without its
# summary line has crashed and counts as one failure.
proc suite_counts {label status output} {
    set summary 0
    foreach line $output {
        if {[regexp {^\+\+\+\+ (\S+) PASSED} $line -> name]} {count $label:$name 1}
        if {[regexp {^==== (\S+) FAILED} $line -> name]} {count $label:$name 0}
        if {[regexp {Total\s+\d+\s+Passed\s+\d+\s+Skipped\s+(\d+)\s+Failed\s+\d+} $line -> skipped]} {
            set summary 1
            if {$skipped > 0} {count "$label: $skipped skipped cases" 0}
        }
    }
    if {!$summary} {count "$label: suite ended without its summary (status $status)" 0}
}

proc signoff_counts {config status output} {
    set last [lindex $output end]
    count "signoff $config" [expr {$status == 0 && [regexp {^SIGNOFF (PASS|OPEN) } $last]}]
}

proc suite {label command} {
    lassign [run $command] status output
    suite_counts $label $status $output
}

# The long jobs run side by side, each into a file of its own, and their
# output is printed in order once all have ended
proc together {jobs} {
    file mkdir build/test
    set channels {}
    foreach {kind label command} $jobs {
        set path [file join build test [string map {/ _ . _} $label].txt]
        set channel [open |[list sh -c {exec "$@" < /dev/null > "$0" 2>&1} $path {*}$command] r]
        lappend channels $kind $label $command $path $channel
    }
    foreach {kind label command path channel} $channels {
        read $channel
        set status [status_of $channel]
        set file [open $path r]
        set output [split [string trimright [read $file] \n] \n]
        close $file
        puts [join $output \n]
        flush stdout
        if {$kind eq "signoff"} {
            signoff_counts $label $status $output
        } else {
            suite_counts $label $status $output
        }
    }
}

# A crash of the driver itself still ends in the count
if {[catch {
    suite package [list magic -dnull -noconsole -rcfile $magicrc tests/package_test.tcl]
    suite table [list tclsh tests/table_test.tcl]
    suite views [list tclsh tests/views_test.tcl]
    suite block [list tclsh tests/block_test.tcl]
    suite benchmark [list tclsh tests/benchmark_test.tcl]
    suite characterise [list tclsh tests/characterise_test.tcl]
    suite liberty [list tclsh tests/liberty_test.tcl]
    suite sizing [list tclsh tests/sizing_test.tcl]
    suite sizing_study [list tclsh tests/sizing_study_test.tcl]
    suite adjustable [list tclsh tests/adjustable_test.tcl]
    together [list \
        signoff signoff/twindle.toml [list signoff run signoff/twindle.toml] \
        signoff signoff/primitives.toml [list signoff run signoff/primitives.toml] \
        suite primitives [list tclsh tests/primitives_test.tcl] \
        suite taps [list tclsh tests/taps_test.tcl] \
        suite benches [list tclsh tests/bench_test.tcl] \
        suite staircase [list tclsh tests/staircase_test.tcl] \
        suite hysteresis [list tclsh tests/hysteresis_test.tcl] \
        suite criterion [list tclsh tests/criterion_test.tcl] \
        suite mismatch [list tclsh tests/mismatch_test.tcl] \
        suite flop_timing [list tclsh tests/flop_timing_test.tcl]]
    suite report [list tclsh tests/report_test.tcl]
} message]} {
    puts "test driver: $message"
    count "test driver" 0
}

puts "\nPending items (signoff/pending):"
set channel [open signoff/pending r]
foreach line [split [read $channel] \n] {
    if {[regexp {^\s*(#|$)} $line]} continue
    puts "  $line"
}
close $channel

if {[llength $failures] > 0} {
    puts "\nFailed:"
    foreach name $failures {puts "  $name"}
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
