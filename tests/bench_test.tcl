# Our benches against their own sensitivities

package require tcltest
namespace import ::tcltest::*
configure -verbose {pass body error}

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tests lib.tcl]
source [file join $root benches chain.tcl]
cd $root

# Each 0.4 V figure of min_supply must move by less than 5 mV when gmin
# drops from 1e-15 to 1e-16 S, or the leak and not the cells sets it
set study [file join build study]
set gmin16 [scratch_config [file join $study gmin16.toml] {options = "gmin=1e-15([^"]*)"} {options = "gmin=1e-16\1"}]
set base [scratch_config [file join $study base.toml]]

# Each run once, as several cases share the base runs
array set runs {}
proc simulate {config corner} {
    if {![info exists ::runs($config,$corner)]} {
        set ::runs($config,$corner) [bench_figures $config min_supply $corner]
    }
    return $::runs($config,$corner)
}

foreach corner {tt_025C_0v40 ss_025C_0v40} {
    test gmin-$corner "min_supply at $corner moves less than 5 mV with gmin 1e-16" -body {
        set reference [simulate $base $corner]
        set lower [simulate $gmin16 $corner]
        set moved {}
        dict for {name value} $reference {
            if {![string match *_mv $name]} continue
            if {![dict exists $lower $name]} {lappend moved "$name missing"; continue}
            if {abs([dict get $lower $name] - $value) >= 5} {
                lappend moved "$name $value -> [dict get $lower $name]"
            }
        }
        list [dict size $reference] $moved
    } -match glob -result {* {}}
}

# The generators' instance lines

test instance-order {ports come out in the cell's own order} -body {
    instance x1 twindle__nand2_1 {A B VGND VNB VPB VPWR Y} [dict merge [supplies] {A a B vdd Y y}]
} -result {Xx1 a vdd 0 0 vdd vdd y twindle__nand2_1}

test instance-missing {a port with no net} -body {
    list [catch {instance x1 twindle__inv_1 {A VGND VNB VPB VPWR Y} [supplies]} message] $message
} -match glob -result {1 {*port A has no net*}}

test chain-levels {an inverting chain alternates from a low input} -body {
    lassign [chain c twindle__inv_1 {A VGND VNB VPB VPWR Y} Y {} 0 0 1 3] lines checks
    list [llength $lines] $checks [holds {c_1 1 c_2 0}]
} -result {3 {c_1 1 c_2 0 c_3 1} {(v(c_1) ge 0.9 * v(vdd)) * (v(c_2) le 0.1 * v(vdd))}}

test run-log-read {printed figures read back, measure lines passed over} -body {
    run_log_figures tests/cases/run_log_figures.txt
} -result {inv_1_supply_vs_kit_mv -4.000000000e+01 nor2_1_supply_vs_kit_mv -6.500000000e+01}

test run-log-nan {a printed nan} -body {
    list [catch {run_log_figures tests/cases/run_log_nan.txt} message] $message
} -match glob -result {1 {*is not a number*}}

test run-log-empty {a log with no figure} -body {
    list [catch {run_log_figures tests/cases/run_log_empty.txt} message] $message
} -match glob -result {1 {*has no figure*}}

test run-log-missing {a log that is not there} -body {
    list [catch {run_log_figures tests/cases/no_such_run.log} message] $message
} -match glob -result {1 {*cannot read*}}

test sim-line-garbled {a figure that does not parse} -body {
    list [catch {sim_figures "min_supply tt: inv_1_mv=85, buf_1_mv=eighty" min_supply tt} message] $message
} -match glob -result {1 {*does not parse*}}

test sim-line-nan {a figure that reads nan} -body {
    list [catch {sim_figures "min_supply tt: inv_1_mv=nan" min_supply tt} message] $message
} -match glob -result {1 {*does not parse*}}

test sim-line-missing {no line for the corner} -body {
    list [catch {sim_figures "min_supply ss: inv_1_mv=85" min_supply tt} message] $message
} -match glob -result {1 {*no single line*}}

test sim-line-parsed {two figures read back in order} -body {
    sim_figures "row x\nmin_supply tt: inv_1_mv=85, inv_1_vs_schematic_mv=-5\n" min_supply tt
} -result {inv_1_mv 85 inv_1_vs_schematic_mv -5}

cleanupTests
