# Sign-off report figures

package require tcltest
namespace import ::tcltest::*
configure -verbose {pass body error}

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tests lib.tcl]

set report [file join $root build signoff twindle report.json]

# Hand figure: 3 sites of 0.46 um by a 2.04 um row, 1.38 x 2.04 = 2.8152 um2
test inv-area {the area of inv_1 from signoff's extraction against the hand figure} -body {
    set area [report_figure $report twindle__inv_1.area_um2]
    expr {abs($area - 2.8152) < 1e-6}
} -result 1

test report-missing {a report that is not there} -body {
    list [catch {report_figure [file join $root tests cases no_such.json] x} message] $message
} -match glob -result {1 {*cannot read*}}

test report-garbled {a report that is not JSON} -body {
    list [catch {report_figure [file join $root tests cases garbled_report.json] x} message] $message
} -match glob -result {1 {*does not parse*}}

test report-no-figure {a report without the figure} -body {
    list [catch {report_figure [file join $root tests cases empty_report.json] twindle__inv_1.area_um2} message] $message
} -match glob -result {1 {*has no figure twindle__inv_1.area_um2*}}

# Reference nfet, second simulation
set ours [file join $root build primitives primitives.csv]
set theirs [file join $root build signoff primitives spec values.csv]

test second-slope {subthreshold slope within 1%} -body {
    set mine [primitive_value $ours twindle_pr__nfet_ref tt ss_mv_dec]
    set other [spec_value $theirs nfet_ref_subthreshold_slope tt_025C_1v80]
    expr {abs($mine - $other) <= 0.01 * abs($other)}
} -result 1

# The differences from the model lie near zero, so they are compared in
# absolute terms, tightly enough to catch a swapped sign or a factor of 2.
test second-slope-vs-model {slope against the model within 0.05 mV per decade} -body {
    set mine [primitive_value $ours twindle_pr__nfet_ref tt ss_vs_model_mv_dec]
    set other [spec_value $theirs nfet_ref_slope_vs_model tt_025C_1v80]
    expr {abs($mine - $other) <= 0.05}
} -result 1

test second-on-current {on current against the model within 0.01 percentage points} -body {
    set mine [primitive_value $ours twindle_pr__nfet_ref tt id_error_pct]
    set other [spec_value $theirs nfet_ref_on_current_vs_model tt_025C_1v80]
    expr {abs($mine - $other) <= 0.01}
} -result 1

test second-family {family against the model within 0.01 percentage points} -body {
    set mine [primitive_value $ours twindle_pr__nfet_ref tt family_error_pct]
    set other [spec_value $theirs nfet_ref_family_vs_model tt_025C_1v80]
    expr {abs($mine - $other) <= 0.01}
} -result 1

test values-garbled {a values file whose line does not parse} -body {
    list [catch {spec_value [file join $root tests cases garbled_values.csv] nfet_ref_subthreshold_slope tt_025C_1v80} message] $message
} -match glob -result {1 {*line does not parse*}}

test values-missing-row {a values file without the row} -body {
    list [catch {spec_value [file join $root tests cases garbled_values.csv] no_such_row tt_025C_1v80} message] $message
} -match glob -result {1 {*}}

test primitives-missing-column {our csv without the column} -body {
    list [catch {primitive_value [file join $root tests cases primitives_no_column.csv] twindle_pr__nfet_ref tt ss_mv_dec} message] $message
} -match glob -result {1 {*has no column ss_mv_dec*}}

cleanupTests
