# Characteriser tests

package require tcltest
namespace import ::tcltest::*
configure -verbose {pass body error}

set root [file normalize [file join [file dirname [info script]] ..]]
foreach part {cells config grid measure deck flop results liberty verilog models pool} {
    source [file join $root tcl characterise $part.tcl]
}
set cases [file join $root tests cases]

proc failure {script} {
    list [catch {uplevel 1 $script} message] $message
}

# Made-up inverter corner (tests/cases)
proc made_up_plan {vdd} {
    set corner [dict create name made_up process tt vdd $vdd temp 25]
    return [characterise::plan twindle__inv_1 $corner {A VGND VNB VPB VPWR Y} \
        $characterise::drive_1_loads netlist.spice models.lib]
}

# Reader

test read-good {every measure of a whole log, targ and trig left out} -body {
    characterise::read_measures [file join $cases char_measures.txt] \
        {m_dc_a0_s0_fall m_dc_a0_s0_rise m_pre_a0_s0_light_d1} dc_end
} -result {m_dc_a0_s0_fall 0.00016454955019 m_dc_a0_s0_rise 5.9899592647e-5 m_pre_a0_s0_light_d1 1.267243e-11}

test read-missing {a log that is not there} -body {
    failure {characterise::read_measures [file join $cases char_no_such.txt] m_dc_a0_s0_fall dc_end}
} -match glob -result {1 {*cannot read*}}

test read-truncated {a log cut off before its marker} -body {
    failure {characterise::read_measures [file join $cases char_truncated.txt] m_dc_a0_s0_fall dc_end}
} -match glob -result {1 {*cut short: no line dc_end*}}

test read-garbled {a value that is no number} -body {
    failure {characterise::read_measures [file join $cases char_garbled.txt] m_dc_a0_s0_rise dc_end}
} -match glob -result {1 {*m_dc_a0_s0_rise*no number*}}

test read-untriggered {a measure that did not trigger gives no zero} -body {
    failure {characterise::read_measures [file join $cases char_untriggered.txt] m_dc_a0_s0_rise dc_end}
} -match glob -result {1 {*m_dc_a0_s0_rise did not trigger*}}

test read-absent {a measure that the log never names} -body {
    failure {characterise::read_measures [file join $cases char_measures.txt] m_dc_a0_s1_rise dc_end}
} -match glob -result {1 {*has no measure m_dc_a0_s1_rise*}}

test read-aborted {a run that ngspice aborted} -body {
    failure {characterise::read_measures [file join $cases char_aborted.txt] m_dc_a0_s0_fall dc_end}
} -match glob -result {1 {*ngspice failed*}}

test read-after-marker {a measure past the marker is not read} -body {
    failure {characterise::read_measures [file join $cases char_prerun_fast.txt] m_pre_a0_s0_light_d1 dc_end}
} -match glob -result {1 {*has no measure m_pre_a0_s0_light_d1*}}

# Worst-value picks

test worst-max {the larger of two values, either first} -body {
    list [characterise::worst {a 1.0 b 2.0}] [characterise::worst {b 2.0 a 1.0}]
} -result {{b 2.0} {b 2.0}}

test worst-min {the smaller of two values, either first} -body {
    list [characterise::worst {a 1.0 b 2.0} min] [characterise::worst {b 2.0 a 1.0} min]
} -result {{a 1.0} {a 1.0}}

test worst-empty {nothing to choose from} -body {
    failure {characterise::worst {}}
} -match glob -result {1 {*nothing to choose from*}}

test slowest-side {the side state with the longer delay, either first} -body {
    set quick {rise {delay 1e-11 slew 5e-12 energy 1e-15} fall {delay 3e-11 slew 5e-12 energy 1e-15}}
    set slow {rise {delay 2e-11 slew 9e-12 energy 2e-15} fall {delay 1e-11 slew 9e-12 energy 2e-15}}
    list [characterise::slowest_side [list 0 $quick 1 $slow] rise] \
        [characterise::slowest_side [list 1 $slow 0 $quick] rise] \
        [characterise::slowest_side [list 0 $quick 1 $slow] fall] \
        [characterise::slowest_side [list 1 $slow 0 $quick] fall]
} -result {1 1 0 0}

test largest-leakage {the cell's leakage is its leakiest state's, either first} -body {
    list [characterise::largest_leakage {!A 5.8e-14 A 2.6e-12}] \
        [characterise::largest_leakage {A 2.6e-12 !A 5.8e-14}]
} -result {2.6e-12 2.6e-12}

test pin-capacitance {the side state that loads the pin most, for each edge, either first} -body {
    set one {rise 1.5e-15 fall 1.7e-15}
    set other {rise 1.6e-15 fall 1.4e-15}
    list [characterise::pin_capacitance [list capacitance [list A [list 0 $one 1 $other]]] A] \
        [characterise::pin_capacitance [list capacitance [list A [list 1 $other 0 $one]]] A]
} -result {{rise 1.6e-15 fall 1.7e-15} {rise 1.6e-15 fall 1.7e-15}}

# Cell table

test arcs-nand2 {each input of a nand2 moves its output only with the other input high} -body {
    characterise::arcs_of {A B} {Y "!(A&B)"}
} -result {{output Y related A sides {{B 1}} sense negative_unate} {output Y related B sides {{A 1}} sense negative_unate}}

test arcs-xor {an xor arc has both side states and no sense} -body {
    lmap arc [characterise::arcs_of {A B} {Y "A^B"}] {list [dict get $arc sides] [dict get $arc sense]}
} -result {{{{B 0} {B 1}} non_unate} {{{A 0} {A 1}} non_unate}}

test arcs-tie {a tie cell has no arc} -body {
    characterise::arcs twindle__tiehi_1
} -result {}

test function-unknown-pin {a function that names no input} -body {
    failure {characterise::evaluate "!(A&C)" {A 1 B 0}}
} -match glob -result {1 {*names C, which has no level*}}

test cell-no-row {a cell with no row in the table} -body {
    failure {characterise::cell twindle__nokit_1}
} -match glob -result {1 {*has no row*}}

test cell-from-table {a cell's pins and functions come from the library's table} -body {
    set row [characterise::cell twindle__nand2_1]
    list [dict get $row kind] [dict get $row inputs] [dict keys [dict get $row outputs]] \
        [dict get $row outputs Y] [dict get $row loads]
} -result [list logic {A B} Y !(A&B) $characterise::drive_1_loads]

test cell-kinds {each kind of the table as the characteriser treats it} -body {
    lmap cell {twindle__schmittbuf_1 twindle__tielo_1 twindle__tap_1 twindle__fill_1} {
        characterise::cell_kind $cell
    }
} -result {logic tie physical physical}

# Temporary table rows
test cell-unknown-kind {a kind that the characteriser does not handle} -setup {
    set saved $cell_table::rows
    lappend cell_table::rows twindle__nokit_1 latch {D VGND VNB VPB VPWR Q} {Q "D"} -
} -body {
    failure {characterise::cell twindle__nokit_1}
} -cleanup {
    set cell_table::rows $saved
} -match glob -result {1 {*kind latch, which the characteriser does not handle*}}

test cell-no-load-set {a drive strength with no load set} -setup {
    set saved $cell_table::rows
    lappend cell_table::rows twindle__inv_4 logic {A VGND VNB VPB VPWR Y} {Y "!A"} -
} -body {
    failure {characterise::cell twindle__inv_4}
} -cleanup {
    set cell_table::rows $saved
} -match glob -result {1 {*no load set for its drive strength*}}

test ports-unknown {a netlist port that is neither a pin nor a supply} -body {
    failure {characterise::split_ports twindle__inv_1 {A VGND VNB VPB VPWR Y VDDIO}}
} -match glob -result {1 {*port VDDIO is neither*}}

test tie-leakage-only {a tie cell is only simulated for its leakage} -body {
    set corner [dict create name made_up process tt vdd 1.8 temp 25]
    set plan [characterise::plan twindle__tiehi_1 $corner {HI VGND VNB VPB VPWR} {} netlist.spice models.lib]
    list [characterise::dc_names $plan] [characterise::prerun_transients $plan {}] \
        [characterise::sweep_transients $plan {currents {} results {}}] [characterise::leakage_names $plan]
} -result {{} {} {} m_leak_0}

test logic-needs-loads {a logic cell whose row has no loads} -body {
    set corner [dict create name made_up process tt vdd 1.8 temp 25]
    failure {characterise::plan twindle__inv_1 $corner {A VGND VNB VPB VPWR Y} {} netlist.spice models.lib}
} -match glob -result {1 {*needs loads*}}

test flop-from-table {a flop's clock, data and output come from its row} -body {
    set row [characterise::cell twindle__dff_1]
    list [dict get $row kind] [dict get $row clock] [dict get $row data] [dict get $row output] \
        [dict get $row loads] [characterise::arcs twindle__dff_1]
} -result [list flop CLK D Q $characterise::drive_1_loads {}]

test flop-no-clock {a flop whose inputs have no CLK} -setup {
    set saved $cell_table::rows
    lappend cell_table::rows twindle__latch_1 flop {D G VGND VNB VPB VPWR Q} {Q "IQ"} -
} -body {
    failure {characterise::cell twindle__latch_1}
} -cleanup {
    set cell_table::rows $saved
} -match glob -result {1 {*needs CLK and one data input*}}

# Configuration

test corners-limits {the corners come from the locked limits file, in its order} -body {
    lmap corner [characterise::corners [file join $root signoff twindle.limits.toml]] {dict get $corner name}
} -result {tt_025C_1v80 ss_100C_1v60 ff_n40C_1v95 tt_025C_0v40 ss_025C_0v40}

test corners-no-vdd {a corner without vdd} -body {
    failure {characterise::corners [file join $cases char_no_corner_vdd.toml]}
} -match glob -result {1 {*has no vdd*}}

test corners-garbled {a value that is not read} -body {
    failure {characterise::corners [file join $cases char_garbled.toml]}
} -match glob -result {1 {*char_garbled.toml:6*1.8 V*}}

# Deck

test deck-options {every run has gmin 1e-15 and the corner's process section} -body {
    set plan [made_up_plan 1.8]
    dict set plan corner process ss
    set text [characterise::deck_text $plan stage.tcl]
    list [regexp -line {^\.option .*\mgmin=1e-15\M} $text] [regexp -line {^\.lib "models.lib" ss$} $text]
} -result {1 1}

test deck-flop {a flop's deck has the sign-off gmin, every bisection round and the end marker} -body {
    set corner [dict create name made_up process tt vdd 1.8 temp 25]
    set plan [characterise::plan twindle__dff_1 $corner {CLK D VGND VNB VPB VPWR Q} \
        $characterise::drive_1_loads netlist.spice models.lib]
    set text [characterise::deck_text $plan stage.tcl]
    list [regexp -line {^\.option .*\mgmin=1e-15\M} $text] \
        [llength [regexp -all -inline -line {^source bisect_\d+\.cmd$} $text]] \
        [regexp -line {^echo characterise_end$} $text]
} -result [list 1 $characterise::rounds 1]

# A flop's parts
proc made_up_flop_plan {part} {
    set corner [dict create name made_up process tt vdd 1.8 temp 25]
    set plan [characterise::plan twindle__dff_1 $corner {CLK D VGND VNB VPB VPWR Q} \
        $characterise::drive_1_loads netlist.spice models.lib]
    if {$part ne ""} {dict set plan part $part}
    return $plan
}

proc deck_steps {plan} {
    set text [characterise::deck_text $plan stage.tcl]
    return [list [regexp -line {^source prerun\.cmd$} $text] [regexp -line {^source sweep\.cmd$} $text] \
        [llength [regexp -all -inline -line {^source bisect_\d+\.cmd$} $text]]]
}

test deck-flop-parts {the sweep part runs no bisection, and the bisecting parts no sweep} -body {
    lmap part {sweep setup hold} {deck_steps [made_up_flop_plan $part]}
} -result [list {1 1 0} [list 1 0 $characterise::rounds] [list 1 0 $characterise::rounds]]

test deck-flop-unknown-part {a part that the flop does not have} -body {
    failure {characterise::deck_text [made_up_flop_plan clock] stage.tcl}
} -match glob -result {1 {*no flop part clock*}}

test flop-part-bisections {setup in one part, hold and pulse widths in the other, none in the sweep} -body {
    set found [lmap kind {setup hold setup pulse hold pulse} {dict create kind $kind}]
    lmap part {sweep setup hold {}} {
        lmap bisection [characterise::part_bisections [made_up_flop_plan $part] $found] {dict get $bisection kind}
    }
} -result {{} {setup setup} {hold pulse hold pulse} {setup hold setup pulse hold pulse}}

test flop-parts-merged {each part's figures once, in either order} -body {
    set sweep {arcs a leakage l}
    set setup {constraints {setup s}}
    set hold {constraints {hold h pulse p}}
    set forward [characterise::merged_parts [characterise::merged_parts $setup $hold] $sweep]
    set backward [characterise::merged_parts [characterise::merged_parts $sweep $hold] $setup]
    list [lsort [dict keys [dict get $forward constraints]]] [lsort [dict keys [dict get $backward constraints]]] \
        [dict get $forward arcs] [dict get $backward leakage]
} -result {{hold pulse setup} {hold pulse setup} a l}

test flop-parts-clash {two parts with the same figure} -body {
    list [failure {characterise::merged_parts {arcs a} {arcs b leakage l}}] \
        [failure {characterise::merged_parts {constraints {hold h}} {constraints {setup s hold g}}}]
} -result {{1 {characterise: two parts give the figure arcs}} {1 {characterise: two parts give the hold constraints}}}

test stage-idle-round {a round with nothing to run, one with a run, and scripts that are not whole} -body {
    list [characterise::idle_script [file join $cases char_stage_idle.cmd]] \
        [characterise::idle_script [file join $cases char_stage_busy.cmd]] \
        [failure {characterise::idle_script [file join $cases char_stage_bare.cmd]}] \
        [failure {characterise::idle_script [file join $cases char_no_such.cmd]}]
} -match glob -result {1 0 {1 {*is no stage script}} {1 {*cannot read*}}}

# Model sections
set kit_library [file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]

test models-section {the typical section keeps its parameters and continuous models, and drops the discrete ones} -body {
    set lines [characterise::continuous_section $kit_library tt]
    list [lsearch -inline $lines {.param MC_MM_SWITCH=*}] \
        [llength [lsearch -all -glob $lines {.include "*/combined/continuous/parameters_fet_tt.spice"}]] \
        [llength [lsearch -all -glob $lines {.include "*/combined/continuous/models_fet.spice"}]] \
        [llength [lsearch -all -glob $lines {*/corners/*}]] [llength [lsearch -all -glob $lines {*/rescap/*}]]
} -result {{.param MC_MM_SWITCH=0} 1 1 0 0}

test models-unknown-section {a section that the library does not have} -body {
    failure {characterise::continuous_section $kit_library nokit}
} -match glob -result {1 {*has no whole section nokit}}

test models-missing {a library that is not there} -body {
    failure {characterise::continuous_section [file join $cases char_no_such.spice] tt}
} -match glob -result {1 {*cannot read*}}

test models-garbled {a section with a line that is neither a parameter nor an include} -body {
    failure {characterise::continuous_section [file join $cases char_models_garbled.spice] tt}
} -match glob -result {1 {*line 6 in section tt is neither a parameter nor an include: .model stray*}}

test models-no-fets {a section without the continuous fet models} -body {
    failure {characterise::continuous_section [file join $cases char_models_no_fet.spice] tt}
} -match glob -result {1 {*does not include the continuous fet models}}

test models-unclosed {a section without its end} -body {
    failure {characterise::continuous_section [file join $cases char_models_unclosed.spice] tt}
} -match glob -result {1 {*has no whole section tt}}

# The same device through the kit's whole section and through ours. The nfet
# and pfet draw their on currents at ss and ff, which must agree to the last
# printed digit.
proc device_currents {library process} {
    set folder [file join $::root build test characterise models_$process]
    file mkdir $folder
    set deck [file join $folder [file rootname [file tail $library]].sp]
    set lines [list "* device currents" ".lib \"$library\" $process" ".option gmin=1e-15 abstol=1e-15" \
        "vdd d 0 1.8" "xn d d 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.25" \
        "vss s 0 0" "xp s s d d sky130_fd_pr__pfet_01v8 w=0.42 l=0.25" \
        ".control" "op" "print i(vdd) i(vss)" "quit" ".endc" ".end"]
    set channel [open $deck w]
    puts $channel [join $lines \n]
    close $channel
    set log [exec sh -c {cd "$1" && ngspice -b "$2" 2>&1} sh $folder [file tail $deck]]
    if {![regexp -line {^i\(vdd\) = (\S+)} $log -> drain] || ![regexp -line {^i\(vss\) = (\S+)} $log -> source]} {
        error "no currents in the log of $deck"
    }
    return [list $drain $source]
}

test models-same-currents {ss and ff currents through the kit's sections and through ours} -body {
    set ours [file join $root build test characterise models.spice]
    characterise::write_models $kit_library {ss ff} $ours
    set result {}
    foreach process {ss ff} {
        set kit [device_currents $kit_library $process]
        set own [device_currents $ours $process]
        lappend result [expr {$kit eq $own}] [expr {abs([lindex $own 0]) > 1e-5 && abs([lindex $own 1]) > 1e-5}]
    }
    set result
} -result {1 1 1 1}

# Flip-flop waveforms and bisection

test pwl-pulse {a pulse as wide as its ramps reaches the rail, one half as wide reaches half of it} -body {
    lmap width {1e-9 5e-10 0} {
        set points [characterise::pwl_points 1.8 0 [list {2e-9 1e-9} [list [expr {2e-9 + $width}] 1e-9]]]
        tcl::mathfunc::max {*}[lmap {time volts} $points {set volts}]
    }
} -result {1.8 0.9 0}

# A bisection stops where its bracket is within 1% of the value or 0.5 ps,
# whichever is larger.
proc bisect_to {threshold delay low high} {
    set state [characterise::bisection_start [dict create low $low high $high]]
    set state [characterise::bisection_step $state [list $delay 0]]
    while {![dict get $state done]} {
        set gap [characterise::bisection_gap $state]
        set state [characterise::bisection_step $state [expr {$gap >= $threshold}]]
    }
    return $state
}

test bisection-floor-limits {1% of the value just past 0.5 ps and just short of it, either sign} -body {
    lmap value {5.1e-11 4.9e-11 -5.1e-11 -4.9e-11} {format %.3g [characterise::bisection_floor $value]}
} -result {5.1e-13 5e-13 5.1e-13 5e-13}

test bisection-floor-near-zero {a hold near zero stops at 0.5 ps, not at 1% of the value} -body {
    set state [bisect_to -2e-13 3e-10 -1e-9 1e-9]
    set width [expr {[dict get $state high] - [dict get $state low]}]
    list [expr {[dict get $state high] >= -2e-13}] [expr {$width <= 5e-13}] [expr {$width > 2.5e-13}] \
        [dict get $state round]
} -result {1 1 1 13}

test bisection-floor-of-value {a setup far above the delay stops at 1% of the value} -body {
    set state [bisect_to 8e-10 3e-10 -2e-9 2e-9]
    set width [expr {[dict get $state high] - [dict get $state low]}]
    list [expr {[dict get $state high] >= 8e-10}] [expr {$width <= 0.01 * [dict get $state high]}] \
        [expr {$width > 0.005 * [dict get $state high]}]
} -result {1 1 1}

test bisection-floor-slow-corner {a hold of 0.1 ns in a bracket of 60 us at 0.4 V stops within the deck's rounds} -body {
    set state [bisect_to 1e-10 1e-5 -3e-5 3e-5]
    set width [expr {[dict get $state high] - [dict get $state low]}]
    list [expr {[dict get $state high] >= 1e-10}] [expr {$width <= 1e-12}] \
        [expr {[dict get $state round] <= $characterise::rounds}]
} -result {1 1 1}

test bisection-held-at-both-ends {a bracket whose failing end holds} -body {
    set state [characterise::bisection_start {low -1e-9 high 1e-9}]
    failure {characterise::bisection_step $state {3e-10 1}}
} -match glob -result {1 {*new value even at the bracket's end*}}

# Made-up hold bisection of tests/cases
proc made_up_bisection {} {
    set corner [dict create name made_up process tt vdd 1.8 temp 25]
    set plan [characterise::plan twindle__dff_1 $corner {CLK D VGND VNB VPB VPWR Q} \
        $characterise::drive_1_loads netlist.spice models.lib]
    set bisection [dict create tag m_hold_rise_i0_j0 kind hold edge rise i 0 j 0 load 5e-16 \
        quick 1e-10 settle 4e-10 clock_ramp 1e-10 data_ramp 1e-10 low -1.3e-9 high 1.3e-9 tmax 4e-11 abstol 3e-11]
    return [list $plan [list $bisection]]
}

test bisect-log {three rounds of a hold bisection read from a log, the first with both ends} -body {
    lassign [made_up_bisection] plan bisections
    set lines [characterise::log_lines [file join $cases char_bisect.txt]]
    set state [lindex [characterise::bisection_replay $plan $bisections $lines 3] 0]
    list [dict get $state delay] [dict get $state round] [dict get $state low] [dict get $state high]
} -result {3.611388e-10 3 0.0 6.5e-10}

test bisect-far-end {a run at the failing end whose Q still switches} -body {
    lassign [made_up_bisection] plan bisections
    set lines [characterise::log_lines [file join $cases char_bisect_far.txt]]
    failure {characterise::bisection_replay $plan $bisections $lines 3}
} -match glob -result {1 {*m_hold_rise_i0_j0: Q takes its new value even at the bracket's end*}}

test bisect-untriggered {a settled run whose Q never crosses fails} -body {
    lassign [made_up_bisection] plan bisections
    set lines [characterise::log_lines [file join $cases char_bisect_untriggered.txt]]
    failure {characterise::bisection_replay $plan $bisections $lines 3}
} -match glob -result {1 {*m_hold_rise_i0_j0_r0_w did not trigger*}}

test bisect-garbled {a level at the deadline that is no number} -body {
    lassign [made_up_bisection] plan bisections
    set lines [characterise::log_lines [file join $cases char_bisect_garbled.txt]]
    failure {characterise::bisection_replay $plan $bisections $lines 3}
} -match glob -result {1 {*m_hold_rise_i0_j0_r1_v*no number*}}

test bisect-missing {a run that the log never names} -body {
    lassign [made_up_bisection] plan bisections
    set lines [characterise::log_lines [file join $cases char_bisect_missing.txt]]
    failure {characterise::bisection_replay $plan $bisections $lines 3}
} -match glob -result {1 {*has no measure m_hold_rise_i0_j0_r2_v*}}

test bisect-cut-short {a log that ends before a round's marker} -body {
    lassign [made_up_bisection] plan bisections
    set lines [characterise::log_lines [file join $cases char_bisect.txt]]
    failure {characterise::bisection_replay $plan $bisections $lines 4}
} -match glob -result {1 {*cut short: no line bisect_3_end*}}

# Leakage walk readings of one state, CLK high and D and Q low
proc made_up_leakage {pwr half} {
    set corner [dict create name made_up process tt vdd 1.8 temp 25]
    set plan [characterise::plan twindle__dff_1 $corner {CLK D VGND VNB VPB VPWR Q} \
        $characterise::drive_1_loads netlist.spice models.lib]
    set walk [dict create states [list [dict create at 2e-3 half 1e-3 levels {CLK 1 D 0 Q 0}]]]
    set values [dict create m_leak_0_vpwr $pwr m_leak_0_vpwr_half $half m_leak_0_vpb -1e-12 \
        m_leak_0_vpb_half -1e-12 m_leak_0_clk 1e-20 m_leak_0_clk_half 3e-20]
    return [characterise::leakage_walk_figures $plan $walk $values]
}

test leakage-settled {a state whose power agrees between its two readings, from VPWR, VPB and CLK} -body {
    format %.4g [dict get [made_up_leakage -2e-12 -2.01e-12] CLK&!D&!Q]
} -result 5.4e-12

test leakage-moving {a state whose power still moves by 5%} -body {
    failure {made_up_leakage -2e-12 -2.15e-12}
} -match glob -result {1 {*leakage of state CLK&!D&!Q moves*}}

# Grids from the pre-run

test drive-zero {an output edge with no drive current fails} -body {
    failure {characterise::drive_currents [made_up_plan 0.4] {m_dc_a0_s0_fall 0.0 m_dc_a0_s0_rise 1e-12}}
} -match glob -result {1 {*m_dc_a0_s0_fall drives 0.0 A*}}

test drive-least {the least current still gives a window} -body {
    dict get [characterise::drive_currents [made_up_plan 0.4] {m_dc_a0_s0_fall 1e-18 m_dc_a0_s0_rise 1e-12}] 0 0
} -result {fall 1e-18 rise 1e-12}

test slew-index-widens {a slow made-up corner widens the index, which still covers the cell's own slews} -body {
    set covered {}
    set tops {}
    foreach {case vdd} {char_prerun_fast.txt 1.8 char_prerun_slow.txt 0.4} {
        set plan [made_up_plan $vdd]
        set results [dict get [characterise::prerun_from_log $plan [file join $cases $case]] results]
        set index [characterise::slew_index $results]
        set own {}
        foreach load {light heavy} {
            foreach edge {rise fall} {lappend own [dict get $results 0 0 $load $edge slew]}
        }
        lappend covered [expr {[lindex $index 0] <= [tcl::mathfunc::min {*}$own]
            && [lindex $index end] >= [tcl::mathfunc::max {*}$own]}]
        lappend tops [lindex $index end]
    }
    list {*}$covered [expr {[lindex $tops 1] > 1e5 * [lindex $tops 0]}]
} -result {1 1 1}

# At the made-up slow corner the rise is the slower edge, with 5 pA, so
# C V / I = 50 fF * 0.4 V / 5 pA = 4 ms. The index ends 1.2 times past the
# pre-run's own 2.6 ms, at 3.12 ms, which is 0.78 of C V / I.
test slew-index-hand {the made-up slow corner's index against C V / I} -body {
    set plan [made_up_plan 0.4]
    set pre [characterise::prerun_from_log $plan [file join $cases char_prerun_slow.txt]]
    set top [lindex [characterise::slew_index [dict get $pre results]] end]
    set hand [expr {50e-15 * 0.4 / [dict get $pre currents 0 0 rise]}]
    list $top [expr {$top / $hand > 0.55 && $top / $hand < 1.05}]
} -result {0.00312 1}

# At the real corners, with C V / I from each pre-run's own current, the top
# of the slew index came out at 0.74 to 0.79 of C V / I and the delay plus
# slew at the heaviest load at 1.08 to 1.12 of it. A factor of 2 either way
# falls outside these bands.
foreach corner [characterise::corners [file join $root signoff twindle.limits.toml]] {
    set name [dict get $corner name]
    set folder [file join $root build characterise twindle__inv_1 $name]

    test grid-hand-$name "the grid of inv_1 at $name against C V / I of its pre-run" -body {
        source [file join $folder plan.tcl]
        set pre [characterise::prerun_from_log $plan [file join $folder run.log]]
        set load [expr {[lindex [dict get $plan loads] end] * 1e-15}]
        set current [tcl::mathfunc::min {*}[dict values [dict get $pre currents 0 0]]]
        set hand [expr {$load * [dict get $plan corner vdd] / $current}]
        set top [lindex [characterise::slew_index [dict get $pre results]] end]
        set settle [characterise::settle_time $plan [dict get $pre results] 0 0 $load]
        list [expr {$top / $hand > 0.55 && $top / $hand < 1.05}] \
            [expr {$settle / $hand > 0.75 && $settle / $hand < 1.5}]
    } -result {1 1}

    test own-slews-$name "inv_1's own output slews at $name lie inside its slew index" -body {
        set library [characterise::read_liberty [file join $root lib twindle__$name.lib]]
        set cell [lindex [lmap group [characterise::liberty_groups $library cell] {
            if {[dict get $group names] ne "twindle__inv_1"} continue
            set group
        }] 0]
        set output [lindex [characterise::liberty_groups $cell pin] end]
        set timing [lindex [characterise::liberty_groups $output timing] 0]
        set slews {}
        foreach edge {rise fall} {
            set table [lindex [characterise::liberty_groups $timing ${edge}_transition] 0]
            set index [characterise::liberty_numbers $table index_1]
            lappend slews {*}[characterise::liberty_numbers $table values]
        }
        expr {[tcl::mathfunc::max {*}$slews] <= [lindex $index end]}
    } -result 1
}

# Several holds at tt_025C_1v80 lie within a few tens of picoseconds of zero.
# The one nearest zero must have stopped at the larger of 1% of its value and
# 0.5 ps, and not before that bracket was reached.
test hold-floor-tt_025C_1v80 "the hold nearest zero at tt_025C_1v80 stops at its floor" -body {
    set folder [file join $root build characterise twindle__dff_1 tt_025C_1v80 hold]
    source [file join $folder plan.tcl]
    set results [characterise::job_results $plan [file join $folder run.log]]
    set nearest {}
    dict for {edge rows} [dict get $results constraints hold] {
        dict for {i row} $rows {
            dict for {j figures} $row {
                if {$nearest eq "" || abs([dict get $figures value]) < abs([dict get $nearest value])} {
                    set nearest $figures
                }
            }
        }
    }
    set width [expr {[dict get $nearest value] - [dict get $nearest low]}]
    set floor [characterise::bisection_floor [dict get $nearest value]]
    list [expr {abs([dict get $nearest value]) < [dict get $nearest delay]}] \
        [expr {$width <= $floor}] [expr {$width > $floor / 2}]
} -result {1 1 1}

# Liberty and Verilog

test verilog-specify {the specify delays are entry 4, 4 of each arc's tables} -body {
    set library [characterise::read_liberty [file join $cases char_cell.lib]]
    set text [characterise::verilog_text [lindex [characterise::liberty_groups $library cell] 0] made_up]
    regexp -all -inline -line {^\s*\(. => Y\) = .*$} $text
} -result {{        (A => Y) = (0.044, 0.144);} {        (B => Y) = (0.244, 0.344);}}

test verilog-celldefine {the module lies between celldefine and endcelldefine} -body {
    set library [characterise::read_liberty [file join $cases char_cell.lib]]
    set text [characterise::verilog_text [lindex [characterise::liberty_groups $library cell] 0] made_up]
    list [regexp -all {(?n)^`celldefine$} $text] [regexp -all {(?n)^`endcelldefine$} $text] \
        [regexp {`celldefine\nmodule made_up__nand2_1 .*\nendmodule\n`endcelldefine\n} $text]
} -result {1 1 1}

test verilog-load-unit {the specify comment gives the load in pF} -body {
    set library [characterise::read_liberty [file join $cases char_cell.lib]]
    set text [characterise::verilog_text [lindex [characterise::liberty_groups $library cell] 0] made_up]
    regexp -inline {index_2 entry 4 \([^)]*\)} $text
} -result {{index_2 entry 4 (0.005 pF)}}

foreach cell [characterise::library_cells [file join $root signoff twindle.toml]] {
    test verilog-committed-$cell "the committed model of $cell says what generated it and is a cell" -body {
        set channel [open [file join $root verilog $cell.v] r]
        set lines [split [read $channel] \n]
        close $channel
        list [string match "// Generated by tclsh tcl/characterise/run.tcl from the * Liberty file; do not edit" \
            [lindex $lines 0]] [llength [lsearch -all -exact $lines `celldefine]] \
            [llength [lsearch -all -exact $lines `endcelldefine]] \
            [expr {[lsearch -exact $lines `celldefine] < [lsearch -glob $lines "module $cell *"]}] \
            [expr {[lsearch -exact $lines endmodule] < [lsearch -exact $lines `endcelldefine]}]
    } -result {1 1 1 1 1}
}

# Kit units and inv_1 magnitudes
foreach corner [characterise::corners [file join $root signoff twindle.limits.toml]] {
    set name [dict get $corner name]

    test units-$name "the $name file is in the kit's units" -body {
        set library [characterise::read_liberty [file join $root lib twindle__$name.lib]]
        lmap attribute {time_unit voltage_unit leakage_power_unit current_unit pulling_resistance_unit
                capacitive_load_unit} {
            characterise::liberty_attribute $library $attribute
        }
    } -result {1ns 1V 1nW 1mA 1kohm {1 pf}}

    test magnitudes-$name "inv_1 at $name in pF, pJ and nW" -body {
        set library [characterise::read_liberty [file join $root lib twindle__$name.lib]]
        set cell [lindex [lmap group [characterise::liberty_groups $library cell] {
            if {[dict get $group names] ne "twindle__inv_1"} continue
            set group
        }] 0]
        lassign [characterise::liberty_groups $cell pin] input output
        set timing [lindex [characterise::liberty_groups $output timing] 0]
        set power [lindex [characterise::liberty_groups $output internal_power] 0]
        set loads [characterise::liberty_numbers [lindex [characterise::liberty_groups $timing cell_rise] 0] index_2]
        set energies {}
        foreach edge {rise fall} {
            set table [lindex [characterise::liberty_groups $power ${edge}_power] 0]
            lappend energies {*}[lmap value [characterise::liberty_numbers $table values] {expr {abs($value)}}]
        }
        set capacitance [characterise::liberty_attribute $input capacitance]
        list [lindex $loads end] [characterise::liberty_attribute $output max_capacitance] \
            [expr {$capacitance > 0.0005 && $capacitance < 0.01}] \
            [expr {[tcl::mathfunc::max {*}$energies] < 0.05}] \
            [expr {[characterise::liberty_attribute $cell cell_leakage_power] < 1}]
    } -result {0.05 0.05 1 1 1}
}

test verilog-flop {a flop's model takes D on the rising clock, with its clock-to-Q delays} -body {
    set library [characterise::read_liberty [file join $cases char_dff.lib]]
    set text [characterise::verilog_text [lindex [characterise::liberty_groups $library cell] 0] made_up]
    list [regexp -all -inline -line {^\s*(?:reg|always|assign) .*$} $text] \
        [regexp -inline -line {^\s*\(posedge CLK => .*$} $text]
} -result {{{    reg IQ;} {    always @(posedge CLK) IQ <= D;} {    assign Q = IQ;}} {{        (posedge CLK => (Q +: D)) = (0.322, 0.522);}}}

test verilog-worst-edge {setup and hold are the larger of the two D edges, whichever edge that is} -body {
    set library [characterise::read_liberty [file join $cases char_dff.lib]]
    set text [characterise::verilog_text [lindex [characterise::liberty_groups $library cell] 0] made_up]
    regexp -inline -line {^\s*\$setuphold.*$} $text
} -result {{        $setuphold(posedge CLK, D, 0.2000, 0.0300);}}

# Made-up flop figures: every constraint differs, and one hold is negative
proc made_up_flop_entry {} {
    set corner [dict create name made_up process tt vdd 1.8 temp 25]
    set plan [characterise::plan twindle__dff_1 $corner {CLK D VGND VNB VPB VPWR Q} \
        $characterise::drive_1_loads netlist.spice models.lib]
    set slews {1e-11 2e-11 4e-11 8e-11 1.6e-10 3.2e-10 6.4e-10}
    set row [lrepeat 7 3e-10]
    set tables {}
    foreach edge {rise fall} {
        foreach kind {delay slew energy} {dict set tables $edge $kind [lrepeat 7 $row]}
    }
    set constraints {}
    set value 1e-11
    foreach kind {setup hold} {
        foreach edge {rise fall} {
            foreach i $characterise::constraint_entries {
                foreach j $characterise::constraint_entries {
                    dict set constraints $kind $edge $i $j value $value
                    set value [expr {$value + 1e-12}]
                }
            }
        }
    }
    dict set constraints hold fall 0 0 value -2.4e-11
    dict set constraints pulse rise value 3.5e-10
    dict set constraints pulse fall value 5.2e-10
    set pin_power [dict create CLK [dict create rise [lrepeat 7 2e-14] fall [lrepeat 7 3e-14]] \
        D [dict create rise [lrepeat 7 1.4e-14] fall [lrepeat 7 2e-14]]]
    set results [dict create leakage {CLK&D&Q 2e-11 !CLK&!D&!Q 3e-11} slews $slews constraints $constraints \
        pin_power $pin_power \
        capacitance {CLK {{0 0} {rise 1.6e-15 fall 1.3e-15}} D {{0 0} {rise 1.6e-15 fall 1.5e-15}}} \
        arcs [list [dict create output Q related CLK sense non_unate type rising_edge tables $tables]]]
    return [dict create kind flop area 19.32 plan $plan results $results supplies [dict get $plan supplies]]
}

proc made_up_flop_cell {} {
    set corner [dict create name made_up process tt vdd 1.8 temp 25]
    set path [file join $::root build test characterise made_up_flop.lib]
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel [characterise::liberty_text $corner [list twindle__dff_1 [made_up_flop_entry]]]
    close $channel
    return [lindex [characterise::liberty_groups [characterise::read_liberty $path] cell] 0]
}

proc pin_group {cell name} {
    foreach pin [characterise::liberty_groups $cell pin] {
        if {[dict get $pin names] eq $name} {return $pin}
    }
    error "no pin $name"
}

test liberty-flop-storage {the ff group and the clock pin with its pulse widths} -body {
    set cell [made_up_flop_cell]
    set storage [lindex [characterise::liberty_groups $cell ff] 0]
    list [dict get $storage names] [characterise::liberty_attribute $storage clocked_on] \
        [characterise::liberty_attribute $storage next_state] \
        [characterise::liberty_attribute [pin_group $cell CLK] clock] \
        [characterise::liberty_attribute [pin_group $cell CLK] min_pulse_width_high] \
        [characterise::liberty_attribute [pin_group $cell CLK] min_pulse_width_low] \
        [characterise::liberty_attribute [pin_group $cell Q] function]
} -result {{IQ IQN} CLK D true 0.35 0.52 IQ}

test liberty-flop-timing {the timing types of each pin, against the clock} -body {
    set cell [made_up_flop_cell]
    lmap pin {CLK D Q} {
        lmap timing [characterise::liberty_groups [pin_group $cell $pin] timing] {
            list [characterise::liberty_attribute $timing related_pin] [characterise::liberty_attribute $timing timing_type] \
                [lmap group [dict get $timing groups] {dict get $group kind}]
        }
    }
} -result {{{CLK min_pulse_width {rise_constraint fall_constraint}}} {{CLK setup_rising {rise_constraint fall_constraint}} {CLK hold_rising {rise_constraint fall_constraint}}} {{CLK rising_edge {cell_rise rise_transition cell_fall fall_transition}}}}

test liberty-flop-pin-power {each input's energy over its own slew, in pJ} -body {
    set cell [made_up_flop_cell]
    lmap pin {CLK D} {
        set power [lindex [characterise::liberty_groups [pin_group $cell $pin] internal_power] 0]
        lmap edge {rise fall} {
            set table [lindex [characterise::liberty_groups $power ${edge}_power] 0]
            list [llength [characterise::liberty_numbers $table index_1]] [lsort -unique [characterise::liberty_numbers $table values]]
        }
    }
} -result {{{7 0.02} {7 0.03}} {{7 0.014} {7 0.02}}}

test liberty-flop-constraints {clock slew by data slew, in ns, with a negative hold as it is} -body {
    set cell [made_up_flop_cell]
    lassign [characterise::liberty_groups [pin_group $cell D] timing] setup hold
    set table [lindex [characterise::liberty_groups $hold fall_constraint] 0]
    set pulse [lindex [characterise::liberty_groups [lindex [characterise::liberty_groups [pin_group $cell CLK] timing] 0] fall_constraint] 0]
    list [characterise::liberty_numbers $table index_1] [characterise::liberty_numbers $table index_2] \
        [characterise::liberty_numbers $table values] [characterise::liberty_numbers $pulse index_1] \
        [characterise::liberty_numbers $pulse values]
} -result {{0.01 0.08 0.64} {0.01 0.08 0.64} {-0.024 0.038 0.039 0.04 0.041 0.042 0.043 0.044 0.045} 0.08 0.52}

test verilog-function {the function in Verilog's operators} -body {
    list [characterise::verilog_expression "!(A&B)"] [characterise::verilog_expression "1"]
} -result {{~(A & B)} 1'b1}

test liberty-missing {a Liberty file that is not there} -body {
    failure {characterise::read_liberty [file join $cases char_no_such.lib]}
} -match glob -result {1 {*cannot read*}}

test liberty-unclosed {a Liberty file that ends inside a group} -body {
    failure {characterise::read_liberty [file join $cases char_unclosed.lib]}
} -match glob -result {1 {*ends early*}}

# Select inputs, on the stand-in threshold-adjustable inverter of tests/cases,
# whose row is added here until the library's table has it
set adjustable_row {twindle__schmittinvadj_1 schmitt {A TD TU VGND VNB VPB VPWR Y} {Y "!A"} -}

proc adjustable_plan {corner netlist models} {
    set saved $cell_table::rows
    lappend cell_table::rows {*}$::adjustable_row
    try {
        return [characterise::plan twindle__schmittinvadj_1 $corner {A TD TU VGND VNB VPB VPWR Y} \
            $characterise::drive_1_loads $netlist $models]
    } finally {
        set cell_table::rows $saved
    }
}

proc made_up_adjustable_plan {} {
    return [adjustable_plan [dict create name made_up process tt vdd 1.8 temp 25] netlist.spice models.lib]
}

# Capacitance and rail figures of the select runs in a log of tests/cases
proc select_case {name} {
    set plan [made_up_adjustable_plan]
    set path [file join $::cases $name]
    set pre [characterise::prerun_from_log $plan $path]
    set transients [characterise::select_transients $plan $pre [characterise::slew_index [dict get $pre results]] 1e-10]
    set names {}
    foreach transient $transients {
        lappend names {*}[characterise::transient_names $plan $transient]
    }
    set values [characterise::read_measures $path $names characterise_end]
    set results {}
    foreach transient $transients {
        set figures [characterise::select_figures $plan $transient $values]
        dict set results capacitance [dict get $transient select] [dict get $transient state] $figures
        dict set results held [dict get $transient select] [dict get $transient state] [dict get $figures off]
    }
    return $results
}

proc femtofarads {figures} {
    return [lmap {edge farads} $figures {format "%s %.3f" $edge [expr {$farads * 1e15}]}]
}

test select-arcs {TU and TD have no arc, and A's arc takes each of their four states as a side} -body {
    list [characterise::select_inputs {A TD TU} {Y "!A"}] [characterise::arcs_of {A TD TU} {Y "!A"}]
} -result {{TD TU} {{output Y related A sides {{TD 0 TU 0} {TD 0 TU 1} {TD 1 TU 0} {TD 1 TU 1}} sense negative_unate}}}

test select-none {every input of the library's cells has an arc} -body {
    lmap cell {twindle__inv_1 twindle__buf_1 twindle__nand2_1 twindle__nor2_1 twindle__schmittinv_1 twindle__tiehi_1} {
        set row [characterise::cell $cell]
        characterise::select_inputs [dict get $row inputs] [dict get $row outputs]
    }
} -result {{} {} {} {} {} {}}

test select-runs {one run for each select pin and state of the other inputs, only the select pin moving} -body {
    set plan [made_up_adjustable_plan]
    set pre [characterise::prerun_from_log $plan [file join $cases char_select.txt]]
    set transients [characterise::select_transients $plan $pre [characterise::slew_index [dict get $pre results]] 1e-10]
    set moving {}
    foreach line [characterise::transient_commands $plan [lindex $transients 6]] {
        if {[regexp {^alterparam s_(\w+)=(\S+)$} $line -> pin start]} {dict set moving $pin $start}
        if {[regexp {^alterparam e_(\w+)=(\S+)$} $line -> pin end]} {dict set moving $pin [list [dict get $moving $pin] $end]}
    }
    list [lmap transient $transients {list [dict get $transient select] [dict get $transient levels]}] $moving
} -result {{{TD {A 0 TU 0}} {TD {A 0 TU 1}} {TD {A 1 TU 0}} {TD {A 1 TU 1}} {TU {A 0 TD 0}} {TU {A 0 TD 1}} {TU {A 1 TD 0}} {TU {A 1 TD 1}}} {a {1.8 1.8} td {0.0 0.0} tu {0.0 1.8}}}

test select-figures {each select pin's capacitance is its most loading state's, and Y keeps its rail} -body {
    set results [select_case char_select.txt]
    set largest [tcl::mathfunc::max {*}[concat {*}[lmap {pin states} [dict get $results held] {dict values $states}]]]
    list [femtofarads [characterise::pin_capacitance $results TD]] \
        [femtofarads [characterise::pin_capacitance $results TU]] [format %.3f $largest]
} -result {{{rise 0.880} {fall 0.876}} {{rise 0.795} {fall 0.772}} 0.120}

test select-garbled {a select run's charge that is no number} -body {
    failure {select_case char_select_garbled.txt}
} -match glob -result {1 {*m_sel_tu_s2_q1_in*no number*}}

test select-missing {a select run's charge that the log never names} -body {
    failure {select_case char_select_missing.txt}
} -match glob -result {1 {*has no measure m_sel_td_s1_q2_in*}}

# Y high at 1.8 V may come down to 1.62 V while TD switches
test select-rail-inside {Y 0.1799 V under its rail while TD switches} -body {
    format %.4f [dict get [select_case char_select_inside.txt] held TD 0]
} -result 0.1799

test select-rail-past {Y 0.1801 V under its rail while TD switches} -body {
    failure {select_case char_select_past.txt}
} -match glob -result {1 {*Y moves 0.18 V from its rail at a 1.8 V supply while TD switches with !A&!TU}}

# Made-up figures of the adjustable inverter
proc made_up_adjustable_entry {} {
    set plan [made_up_adjustable_plan]
    set slews {1e-11 2e-11 4e-11 8e-11 1.6e-10 3.2e-10 6.4e-10}
    set tables {}
    foreach edge {rise fall} {
        foreach kind {delay slew energy} {dict set tables $edge $kind [lrepeat 7 [lrepeat 7 3e-10]]}
    }
    set leakage {}
    set watts 1e-12
    foreach state [characterise::input_states {A TD TU}] {
        dict set leakage [characterise::when_text $state] $watts
        set watts [expr {$watts + 1e-12}]
    }
    set results [dict create leakage $leakage slews $slews \
        capacitance {A {{0 0} {rise 4.6e-15 fall 4.5e-15}} TD {0 {rise 8.8e-16 fall 8.7e-16}} TU {0 {rise 7.9e-16 fall 7.7e-16}}} \
        arcs [list [dict merge [lindex [dict get $plan arcs] 0] [dict create tables $tables]]]]
    return [dict create kind logic area 8.76 plan $plan results $results supplies [dict get $plan supplies]]
}

proc made_up_adjustable_cell {} {
    set corner [dict create name made_up process tt vdd 1.8 temp 25]
    set path [file join $::root build test characterise made_up_adjustable.lib]
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel [characterise::liberty_text $corner [list twindle__schmittinvadj_1 [made_up_adjustable_entry]]]
    close $channel
    return [lindex [characterise::liberty_groups [characterise::read_liberty $path] cell] 0]
}

test liberty-select-pins {TU and TD are inputs with a capacitance and no group, and Y's one arc is from A} -body {
    set cell [made_up_adjustable_cell]
    set pins [lmap pin {TD TU} {
        set group [pin_group $cell $pin]
        list $pin [characterise::liberty_attribute $group direction] [characterise::liberty_attribute $group capacitance] \
            [llength [dict get $group groups]]
    }]
    set timing [lmap group [characterise::liberty_groups [pin_group $cell Y] timing] {
        characterise::liberty_attribute $group related_pin
    }]
    list $pins $timing [characterise::liberty_attribute [pin_group $cell Y] function]
} -result {{{TD input 0.000875 0} {TU input 0.00078 0}} A !A}

test liberty-select-leakage {a leakage state for each of the eight settings of A, TD and TU, and the largest as the cell's} -body {
    set cell [made_up_adjustable_cell]
    set states [lmap group [characterise::liberty_groups $cell leakage_power] {
        list [characterise::liberty_attribute $group when] [characterise::liberty_attribute $group value]
    }]
    list $states [characterise::liberty_attribute $cell cell_leakage_power]
} -result {{{!A&!TD&!TU 0.001} {!A&!TD&TU 0.002} {!A&TD&!TU 0.003} {!A&TD&TU 0.004} {A&!TD&!TU 0.005} {A&!TD&TU 0.006} {A&TD&!TU 0.007} {A&TD&TU 0.008}} 0.008}

test verilog-select {TU and TD are ports of the model, outside its function and its delays} -body {
    set text [characterise::verilog_text [made_up_adjustable_cell] made_up]
    list [regexp -all -inline -line {^\s*input\s.*$} $text] [regexp -all -inline -line {^\s*(?:assign|\().*$} $text]
} -result {{{    input  wire A,} {    input  wire TD,} {    input  wire TU}} {{    assign Y = ~A;} {        (A => Y) = (0.300, 0.300);}}}

# The stand-in through ngspice at ff_n40C_1v95, where a sharp TD edge moved
# its Y furthest, 0.14 V at 1.95 V
test select-stand-in {the stand-in characterised at ff_n40C_1v95, Y within 10% of its rail} -body {
    set corner [lindex [lmap corner [characterise::corners [file join $root signoff twindle.limits.toml]] {
        expr {[dict get $corner name] eq "ff_n40C_1v95" ? $corner : [continue]}
    }] 0]
    set base [file join $root build test characterise select]
    set folder [file join $base ff_n40C_1v95]
    characterise::write_models $kit_library ff [file join $base models.spice]
    set plan [adjustable_plan $corner [file join $root tests cases char_schmittinvadj.spice] \
        [file join $base models.spice]]
    characterise::write_job $folder $plan [file join $root tcl characterise stage.tcl]
    set failed [characterise::run_jobs [list $folder] 1]
    if {[dict size $failed] > 0} {error "ngspice failed: $failed"}
    set results [characterise::job_results $plan [file join $folder run.log]]
    set vdd [dict get $corner vdd]
    set held [concat {*}[lmap {pin states} [dict get $results held] {dict values $states}]]
    list [lmap arc [dict get $results arcs] {dict get $arc related}] \
        [dict size [dict get $results leakage]] \
        [lmap pin {TD TU} {
            set capacitance [characterise::pin_capacitance $results $pin]
            expr {[dict get $capacitance rise] > 2e-16 && [dict get $capacitance rise] < 2e-15}
        }] \
        [expr {[tcl::mathfunc::max {*}$held] < 0.1 * $vdd}]
} -result {A 8 {1 1} 1}

# Once the adjustable cells are characterised, every corner's select runs are
# read again from the last run's logs
foreach cell [characterise::library_cells [file join $root signoff twindle.toml]] {
    if {[characterise::cell_kind $cell] ne "logic"} continue
    set row [characterise::cell $cell]
    if {[llength [characterise::select_inputs [dict get $row inputs] [dict get $row outputs]]] == 0} continue
    foreach corner [characterise::corners [file join $root signoff twindle.limits.toml]] {
        set name [dict get $corner name]
        test select-held-$cell-$name "$cell's outputs keep their rails at $name while its select pins switch" -body {
            set folder [file join $root build characterise $cell $name]
            source [file join $folder plan.tcl]
            set results [characterise::job_results $plan [file join $folder run.log]]
            set held [concat {*}[lmap {pin states} [dict get $results held] {dict values $states}]]
            expr {[llength $held] > 0 && [tcl::mathfunc::max {*}$held] <= 0.1 * [dict get $corner vdd]}
        } -result 1
    }
}

cleanupTests
