# Primitive I-V figure tests

package require tcltest
namespace import ::tcltest::*
configure -verbose {pass body error}

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl characterise iv.tcl]
source [file join $root tests lib.tcl]

# Id = I0 x 10^(Vgs / S) over 0 to 1.8 V in 10 mV steps
proc sweep {pieces} {
    set voltages {}
    set currents {}
    set log [expr {log10(1e-12)}]
    for {set i 0} {$i <= 180} {incr i} {
        set voltage [expr {$i * 0.01}]
        if {$i > 0} {
            foreach {below slope} $pieces {
                if {$voltage <= $below + 1e-9} break
            }
            set log [expr {$log + 10.0 / $slope}]
        }
        lappend voltages $voltage
        lappend currents [expr {pow(10, $log)}]
    }
    return [list $voltages $currents]
}

test slope-exponential {85 mV per decade throughout} -body {
    lassign [sweep {1.8 85}] voltages currents
    expr {abs([iv::least_slope $voltages $currents] - 85) < 0.5}
} -result 1

test slope-kink-low {70 mV per decade below 0.5 V and 90 above} -body {
    lassign [sweep {0.5 70 1.8 90}] voltages currents
    format %.3f [iv::least_slope $voltages $currents]
} -result 70.000

test slope-kink-high {90 mV per decade below 0.5 V and 70 above} -body {
    lassign [sweep {0.5 90 1.8 70}] voltages currents
    format %.3f [iv::least_slope $voltages $currents]
} -result 70.000

test slope-flat {a current that never grows has no slope} -body {
    list [catch {iv::least_slope {0 0.01 0.02} {1e-9 1e-9 1e-9}} message] $message
} -match glob -result {1 {*never grows*}}

test slope-falling-step {a falling step is passed over, not read as a negative slope} -body {
    format %.1f [iv::least_slope {0 0.01 0.02 0.03} {1e-9 1e-10 1e-9 1e-8}]
} -result 10.0

test difference-orders {the largest difference, given in both orders} -body {
    list [format %.1f [iv::largest_difference {1.1e-6 2.0e-6 3.3e-6} {1e-6 2e-6 3e-6} 1e-7]] \
         [format %.1f [iv::largest_difference {3.3e-6 2.0e-6 1.1e-6} {3e-6 2e-6 1e-6} 1e-7]]
} -result {10.0 10.0}

test difference-floor {points at or below the floor are not counted} -body {
    format %.1f [iv::largest_difference {2e-6 0.5e-6 1e-6} {1e-6 1e-6 2e-6} 1e-6]
} -result 50.0

test difference-no-reference {no reference above the floor} -body {
    list [catch {iv::largest_difference {1e-9} {1e-9} 1e-6} message] $message
} -match glob -result {1 {*no reference current exceeds*}}

test table-missing {an ngspice output that is not there} -body {
    list [catch {iv::read_table [file join $root tests cases no_such.vgs] 3 181} message] $message
} -match glob -result {1 {*cannot read*}}

test table-truncated {an output that stops early} -body {
    list [catch {iv::read_table [file join $root tests cases iv_truncated.vgs] 3 5} message] $message
} -match glob -result {1 {*has 3 rows, and the sweep has 5*}}

test table-garbled {a line that does not parse} -body {
    list [catch {iv::read_table [file join $root tests cases iv_garbled.vgs] 3 3} message] $message
} -match glob -result {1 {*line 2 does not parse*}}

test table-short-row {a row with a missing column} -body {
    list [catch {iv::read_table [file join $root tests cases iv_short_row.vgs] 3 3} message] $message
} -match glob -result {1 {*line 3 has 2 fields, not 3*}}

# Committed report and csv
test csv-rows {the committed report holds every primitive at tt and ss} -body {
    set text [read_text [file join $root doc primitives.csv]]
    set rows [lsearch -all -inline -regexp [split $text \n] {^twindle_pr__}]
    llength $rows
} -result 8

cleanupTests
