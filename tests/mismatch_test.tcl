# One mismatch sample of min_supply, simulated again by a deck of our own

package require tcltest
namespace import ::tcltest::*
configure -verbose {pass body error}

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tests lib.tcl]
source [file join $root benches study sizing.tcl]
cd $root

set corner tt_025C_0v40
set sample 1
set cell twindle__inv_1
set work [file join build mismatch]
set cases [file join tests cases]
file mkdir $work

# Readers

# The seed and the mismatch switch of a deck that signoff wrote. Every
# MC_MM_SWITCH line must agree, because signoff repeats the model parameters
# after the deck's own lines.
proc sample_setup {path} {
    set text [read_text $path]
    set seeds [regexp -all -inline -line {^\.option\s.*\mseed=(\S+)} $text]
    if {[llength $seeds] != 2} {error "$path has [expr {[llength $seeds] / 2}] seed options"}
    set seed [lindex $seeds 1]
    if {![regexp {^[1-9][0-9]*$} $seed]} {error "$path: seed '$seed' is no sample's"}
    set switches [lsort -unique [lmap {- value} [regexp -all -inline -line \
        {^\.param\s+MC_MM_SWITCH\s*=\s*(\S+)\s*$} $text] {set value}]]
    if {[llength $switches] == 0} {error "$path does not set MC_MM_SWITCH"}
    if {[llength $switches] > 1} {error "$path sets MC_MM_SWITCH to [join $switches { and }]"}
    if {[lindex $switches 0] ni {0 1}} {error "$path: MC_MM_SWITCH '[lindex $switches 0]' is neither 0 nor 1"}
    return [dict create seed $seed mismatch [lindex $switches 0]]
}

# Instance lines of a deck outside its subcircuits, in order
proc top_instances {path} {
    set lines {}
    set inside 0
    foreach line [split [read_text $path] \n] {
        if {[regexp -nocase {^\.subckt\s} $line]} {set inside 1}
        if {!$inside && [regexp -nocase {^X} $line]} {lappend lines [string trim $line]}
        if {[regexp -nocase {^\.ends} $line]} {set inside 0}
    }
    return $lines
}

proc leading {path instances} {
    set first [lrange [top_instances $path] 0 [expr {[llength $instances] - 1}]]
    if {$first ne $instances} {
        error "$path does not begin with [lindex $instances 0]: it has '[lindex $first 0]'"
    }
}

proc figure_of {text name} {
    dict get [sizing::printed $text [list $name]] $name
}

# signoff's runs

# min_supply nominal and with two samples, the fewest that signoff sim
# takes, once. It exits non-zero while any row is unmeasured, so its folder
# line decides.
proc signoff_runs {} {
    if {[info exists ::signoff_folder]} {return $::signoff_folder}
    set config [scratch_config [file join $::work mismatch_sample.toml] [deck_pattern min_supply] {\1benches/min_supply.sp"}]
    catch {exec signoff sim $config min_supply --corner $::corner --samples 2 -j 1 2>@1} output
    if {![regexp -line {runs in (\S+)\s*$} $output -> folder]} {
        error "signoff sim names no run folder: [string range $output end-400 end]"
    }
    return [set ::signoff_folder [file join $folder min_supply]]
}

proc signoff_run {kind} {
    set folder [file join [signoff_runs] [expr {$kind eq "sample" ? "${::corner}_sample_$::sample" : $::corner}]]
    foreach file {run.sp run.log cells.spice} {
        if {![file exists [file join $folder $file]]} {error "signoff left no $file in $folder"}
    }
    return $folder
}

# Our own run

# The kit's section with the switch set as signoff set it, the seed, the
# extracted cell that signoff simulated, and the bench's staircase and chains
proc own_deck {name folder} {
    set setup [sample_setup [file join $folder run.sp]]
    set corner [sizing::corner $::corner]
    set short [cell_table::short $::cell]
    set lines [list "* mismatch: $short at $::corner, seed [dict get $setup seed], mismatch [dict get $setup mismatch]"]
    lappend lines {*}[sizing::kit_models [dict get $corner process] [dict get $setup mismatch]]
    lappend lines ".option seed=[dict get $setup seed] gmin=1e-15 abstol=1e-15" \
        ".temp [dict get $corner temp]" ".param vdd=[dict get $corner vdd]"
    lappend lines {*}[subcircuit [file join $folder cells.spice] $::cell]
    lassign [staircase Vsup vdd [supply_levels]] source seconds
    lappend lines $source

    # The kit draws mismatch device by device in the order of the deck, so
    # our chains must be the first instances of signoff's deck, as named there
    set output [lindex [dict keys [cell_table::outputs $::cell]] 0]
    lassign [cell_table::sensitize $::cell A] side inverting
    set others [dict map {pin level} $side {expr {$level ? "vdd" : "0"}}]
    set instances {}
    set checks {}
    foreach input {low high} start {0 vdd} {
        lassign [chain ${short}_x_$input $::cell [cell_table::ports $::cell] $output $others $start \
            [expr {$input eq "high"}] $inverting 4] more stage_checks
        lappend instances {*}$more
        lappend checks {*}$stage_checks
    }
    leading [file join $folder run.sp] $instances
    lappend lines {*}$instances ".control" "tran 1 $seconds" "linearize" \
        {*}[lowest_lines ${short}_x [holds $checks] vdd] {*}[never_lines ${short}_x] \
        {*}[figure_lines ${short}_mv "1000 * lowest_${short}_x" ${short}_x] ".endc" ".end"
    set path [file join $::work $name deck.sp]
    sizing::write $path $lines
    return $path
}

# ngbehavior=hsa is what signoff runs ngspice with
proc own_run {deck} {
    set folder [file dirname $deck]
    sizing::write [file join $folder .spiceinit] {"set num_threads=1" "set ng_nomodcheck" "set ngbehavior=hsa"}
    set here [pwd]
    cd $folder
    catch {exec ngspice -b [file tail $deck] 2>@1} output
    cd $here
    return $output
}

# Own figure against signoff's
proc compared {kind} {
    set folder [signoff_run $kind]
    set name [cell_table::short $::cell]_mv
    set theirs [figure_of [read_text [file join $folder run.log]] $name]
    set ours [figure_of [own_run [own_deck $kind $folder]] $name]
    puts [format "  %s %s: signoff %.1f mV, ours %.1f mV (%s)" $::cell $kind $theirs $ours \
        [sample_setup [file join $folder run.sp]]]
    return [expr {$ours == $theirs ? "same" : "signoff $theirs, ours $ours"}]
}

# Reader cases

test setup-sample {a sample's deck: its seed and mismatch on} -body {
    sample_setup [file join $cases mismatch_sample.sp]
} -result {seed 7 mismatch 1}

test setup-nominal {a nominal deck: mismatch off} -body {
    sample_setup [file join $cases mismatch_nominal.sp]
} -result {seed 1 mismatch 0}

test setup-no-seed {a deck without a seed} -body {
    failure {sample_setup [file join $cases mismatch_no_seed.sp]}
} -match glob -result {1 {*has 0 seed options}}

test setup-garbled-seed {a seed that is no sample's} -body {
    failure {sample_setup [file join $cases mismatch_garbled_seed.sp]}
} -match glob -result {1 {*seed '0x7' is no sample's}}

test setup-switch-disagrees {the switch on in the header and off after the deck} -body {
    failure {sample_setup [file join $cases mismatch_switch_disagrees.sp]}
} -match glob -result {1 {*sets MC_MM_SWITCH to 0 and 1}}

test setup-no-switch {a deck that leaves the switch out} -body {
    failure {sample_setup [file join $cases mismatch_no_switch.sp]}
} -match glob -result {1 {*does not set MC_MM_SWITCH}}

test figure-read {a figure among others in a run log} -body {
    figure_of [read_text [file join $cases mismatch_run.txt]] inv_1_mv
} -result 3.9000000000e+02

test figure-missing {a run log whose chain never held} -body {
    failure {figure_of [read_text [file join $cases mismatch_run_never.txt]] inv_1_mv}
} -result {1 {sizing: the run printed no inv_1_mv}}

test figure-garbled {a figure that is no number} -body {
    failure {figure_of [read_text [file join $cases mismatch_run_garbled.txt]] inv_1_mv}
} -result {1 {sizing: inv_1_mv = '3.9000000000e+0x2' is not a number}}

test figure-twice {a figure printed twice} -body {
    failure {figure_of [read_text [file join $cases mismatch_run_twice.txt]] inv_1_mv}
} -result {1 {sizing: inv_1_mv is printed twice}}

test instances-in-order {instance lines outside subcircuits, in the order of the deck} -body {
    top_instances [file join $cases mismatch_sample.sp]
} -result {{Xinv_1_x_low_1 0 0 0 vdd vdd inv_1_x_low_1 twindle__inv_1} {Xinv_1_x_low_2 inv_1_x_low_1 0 0 vdd vdd inv_1_x_low_2 twindle__inv_1}}

test leading-both {the deck's first instances, and the same two swapped} -body {
    set instances [top_instances [file join $cases mismatch_sample.sp]]
    list [leading [file join $cases mismatch_sample.sp] $instances] \
        [failure {leading [file join $cases mismatch_sample.sp] [lreverse $instances]}]
} -match glob -result {{} {1 {*does not begin with Xinv_1_x_low_2 *: it has 'Xinv_1_x_low_1 *'}}}

test subcircuit-missing {a netlist without the cell} -body {
    failure {subcircuit [file join $cases mismatch_sample.sp] twindle__inv_1}
} -match glob -result {1 {*has no whole subcircuit twindle__inv_1}}

# The runs

test signoff-sample "signoff's sample $sample at $corner has mismatch on, and its nominal run off" -body {
    list [sample_setup [file join [signoff_run sample] run.sp]] [sample_setup [file join [signoff_run nominal] run.sp]]
} -result [list [list seed $sample mismatch 1] {seed 1 mismatch 0}]

test own-nominal "our deck gives signoff's nominal $cell figure at $corner" -body {
    compared nominal
} -result same

test own-sample "our deck gives signoff's $cell figure of sample $sample at $corner" -body {
    compared sample
} -result same

cleanupTests
