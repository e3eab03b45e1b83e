# Readers and candidates of the adjustable Schmitt study, without its simulations

package require tcltest
namespace import ::tcltest::*
configure -verbose {pass body error}

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tests lib.tcl]
source [file join $root benches study adjustable.tcl]
cd $root

set cases [file join tests cases]
sizing::study
adjustable::study

# Shares of the supply

test share-rising {a threshold 16 mV higher at 0.4 V is 4% up} -body {
    format %.4f [adjustable::share 0.240 0.256 0.4]
} -result 4.0000

test share-falling {the same pair the other way round is 4% down} -body {
    format %.4f [adjustable::share 0.256 0.240 0.4]
} -result -4.0000

test share-supply {the share is of the corner's supply} -body {
    format %.4f [adjustable::share 1.193 1.247 1.8]
} -result 3.0000

test share-garbled {a threshold that is no number} -body {
    failure {adjustable::share 0.24 nan 0.4}
} -result {1 {adjustable: threshold or supply 'nan' is not a number}}

# Figures of a run

test figures-run {hysteresis of each setting and both shifts} -body {
    set figures [adjustable::figures [read_text [file join $cases adjustable_run.txt]] 0.4 {00 10 01 11}]
    lmap key {hysteresis_00 hysteresis_10 hysteresis_01 hysteresis_11 upper lower} {
        format %.2f [dict get $figures $key]
    }
} -result {22.50 26.25 26.50 30.25 4.00 4.50}

test figures-narrow {a mismatch run measures the narrowest setting alone} -body {
    set figures [adjustable::figures [read_text [file join $cases adjustable_run.txt]] 0.4 00]
    list [lsort [dict keys $figures]] [format %.2f [dict get $figures hysteresis_00]]
} -result {{hysteresis_00 vtm_00 vtp_00} 22.50}

test figures-missing {a crossing that was never found fails the run} -body {
    failure {adjustable::figures [read_text [file join $cases adjustable_run_missing.txt]] 0.4 {00 10 01 11}}
} -result {1 {sizing: the run printed no out_vtm_01}}

test crossed-missing {the settings whose two crossings were found} -body {
    adjustable::crossed [read_text [file join $cases adjustable_run_missing.txt]] {00 10 01 11}
} -result {00 10 11}

test crossed-garbled {a figure that is no number still fails} -body {
    failure {adjustable::crossed "out_vtp_00 = 0.2\nout_vtm_00 = nan\n" 00}
} -result {1 {sizing: out_vtm_00 = 'nan' is not a number}}

# Lowest supply of each setting

test supplies-settings {each setting by its own chains} -body {
    set checks [dict create 00 {s00_1 1 s00_2 0} 10 {s10_1 1 s10_2 0}]
    set folder [file join build study adjustable_test levels]
    file delete -force $folder
    file mkdir $folder
    file copy [file join $cases adjustable_levels.txt] [file join $folder levels.txt]
    adjustable::supplies_of $folder $checks
} -result {00 245 10 250}

test supplies-missing {a run that wrote no table} -body {
    set folder [file join build study adjustable_test missing]
    file delete -force $folder
    file mkdir $folder
    set channel [open [file join $folder run.log] w]
    puts $channel "Error: no such vector"
    close $channel
    lindex [failure {adjustable::supplies_of $folder {00 {s00_1 1}}}] 0
} -result 1

# Candidates

test series-own-selects {two legs, each with its own select and middle net} -body {
    adjustable::series VPWR PD di PL px 2
} -result {VPWR PD di1 PL px PL di2 PD VPWR}

test series-one-select {one select for both legs} -body {
    adjustable::series VPWR PD di PL px 2 1
} -result {VPWR PD di PL px PL di}

test merge-ends {islands that share an end net become one, in either direction} -body {
    adjustable::merge {{VGND N1 nx N2 Y} {VPWR N3 nx} {VPWR NU uf NF nx}}
} -result {{VGND N1 nx N2 Y} {VPWR N3 nx NF uf NU VPWR}}

test leg-stack {only a direct leg takes a stack} -body {
    failure {adjustable::leg broken {input 1 0.25 2}}
} -result {1 {adjustable: broken: only a direct leg of one finger takes a stack}}

test none-is-schmittinv_cf {without legs the candidate has schmittinv_cf's devices and sites} -body {
    set none [dict get $sizing::candidates adj_none]
    set cf [dict get $sizing::candidates schmittinv_cf]
    list [expr {[lsort [sizing::devices $none]] eq [lsort [sizing::devices $cf]]}] [sizing::sites $none]
} -result {1 7}

test islands-refused {islands given without one of the candidate's devices} -body {
    failure {adjustable::candidate broken "" -upper {{feedback 1}} \
        -islands {{VGND N1 nx N2 Y} {VPWR N3 nx N3 VPWR} {VPWR P1 px P2 Y} {VGND P3 px P3 VGND} {VPWR NU uf}}}
} -result {1 {adjustable: broken: the islands given do not hold the candidate's devices}}

test chosen-size {devices and sites of the chosen inverter and buffer} -body {
    lmap name {adj_k13 adj_k13buf} {
        set candidate [dict get $sizing::candidates $name]
        list [adjustable::device_count $candidate] [sizing::sites $candidate]
    }
} -result {{20 14} {22 17}}

cleanupTests
