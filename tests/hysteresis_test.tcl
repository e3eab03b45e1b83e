# The hysteresis bench against its own sensitivities

package require tcltest
namespace import ::tcltest::*
configure -verbose {pass body error}

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tests lib.tcl]
source [file join $root benches hysteresis.tcl]
source [file join $root benches study sizing.tcl]
cd $root

set scratch [file join build schmitt]
file mkdir $scratch

# A scratch configuration whose bench runs our own pair of decks
proc decks_config {path sampled corners} {
    scratch_config $path [deck_pattern hysteresis] "\\1$sampled -nominal $corners\""
}

# Scratch configurations: the decks at half the sweep step, the decks at half
# the ramp rate, and gmin at 1e-16 S
foreach {name option value} {half_step -step 0.00025 half_rate -rate 0.00025} {
    set decks {}
    foreach part {"" -corners} suffix {"" _corners} {
        set path [file join $scratch hysteresis_$name$suffix.sp]
        exec tclsh benches/hysteresis.tcl {*}$part $option $value > $path
        lappend decks $path
    }
    set $name [decks_config [file join $scratch schmitt_$name.toml] {*}$decks]
}
set base [scratch_config [file join $scratch schmitt_base.toml]]
set gmin16 [scratch_config [file join $scratch schmitt_gmin16.toml] {options = "gmin=1e-15([^"]*)"} {options = "gmin=1e-16\1"}]

# The corner's supply in mV, from the locked corner table
proc corner_mv {corner} {
    set text [read_text signoff/twindle.limits.toml]
    foreach block [lrange [split [string map {{[[corner]]} \x01} $text] \x01] 1 end] {
        if {[regexp -line {^name\s*=\s*"([^"]+)"} $block -> name] && $name eq $corner
            && [regexp -line {^vdd\s*=\s*([0-9.]+)\s*$} $block -> vdd]} {
            return [expr {1000.0 * $vdd}]
        }
    }
    error "signoff/twindle.limits.toml has no supply for $corner"
}

# Each run once, as several cases share the base runs. The figures come from
# the run's log, because signoff sim cuts its line short after 30 figures.
array set runs {}
proc simulate {config corner} {
    if {![info exists ::runs($config,$corner)]} {
        set ::runs($config,$corner) [log_figures $config hysteresis $corner]
    }
    return $::runs($config,$corner)
}

# Figures that differ by limit or more between two runs; a figure missing
# from either run is an error
proc moved {base other names limit} {
    set out {}
    foreach name $names {
        foreach figures [list $base $other] {
            if {![dict exists $figures $name]} {error "no figure $name"}
        }
        set from [dict get $base $name]
        set to [dict get $other $name]
        if {abs($to - $from) >= $limit} {lappend out "$name $from -> $to"}
    }
    return $out
}

# Thresholds of every cell and setting, and each cell's hysteresis
set thresholds {}
set hysteresis {}
foreach cell [cell_table::names schmitt] {
    set name [cell_table::short $cell]
    set settings [expr {[adjustable $cell] ? [lmap setting [dict keys [select_settings]] {string cat _$setting}] : {""}}]
    foreach setting $settings {
        lappend thresholds ${name}${setting}_vtp_mv ${name}${setting}_vtm_mv
    }
    lappend hysteresis ${name}_hyst_pct
}

test step-ss_025C_0v40 "halving the sweep step moves every threshold by less than 0.5% of VDD" -body {
    set limit [expr {0.005 * [corner_mv ss_025C_0v40]}]
    moved [simulate $base ss_025C_0v40] [simulate $half_step ss_025C_0v40] $thresholds $limit
} -result {}

# The sweep is a transient, so it must also be slow enough to read as DC
test rate-ss_025C_0v40 "halving the ramp rate moves every threshold by less than 0.5% of VDD" -body {
    set limit [expr {0.005 * [corner_mv ss_025C_0v40]}]
    moved [simulate $base ss_025C_0v40] [simulate $half_rate ss_025C_0v40] $thresholds $limit
} -result {}

foreach corner {tt_025C_0v40 ss_025C_0v40} {
    test gmin-$corner "hysteresis at $corner moves by less than 1% of VDD with gmin 1e-16" -body {
        moved [simulate $base $corner] [simulate $gmin16 $corner] $hysteresis 1
    } -result {}
}

test sim-line-garbled {a figure that does not parse} -body {
    list [catch {sim_figures "hysteresis tt: schmittinv_1_vtp_mv=1154, schmittinv_1_vtm_mv=" hysteresis tt} message] $message
} -match glob -result {1 {*does not parse*}}

test sim-line-missing {no line for the corner} -body {
    list [catch {sim_figures "hysteresis ss: schmittinv_1_hyst_pct=20.8" hysteresis tt} message] $message
} -match glob -result {1 {*no single line*}}

test figure-missing {a run without one of the figures compared} -body {
    set base [sim_figures "hysteresis tt: schmittinv_1_hyst_pct=21.6, schmittbuf_1_hyst_pct=21.7" hysteresis tt]
    set other [sim_figures "hysteresis tt: schmittinv_1_hyst_pct=21.7" hysteresis tt]
    list [catch {moved $base $other $hysteresis 1} message] $message
} -result {1 {no figure schmittbuf_1_hyst_pct}}

test figure-moved {a move at the limit is reported} -body {
    set base [sim_figures "hysteresis tt: schmittinv_1_hyst_pct=21.6, schmittbuf_1_hyst_pct=21.7" hysteresis tt]
    set other [sim_figures "hysteresis tt: schmittinv_1_hyst_pct=22.6, schmittbuf_1_hyst_pct=21.8" hysteresis tt]
    moved $base $other $hysteresis 1
} -result {{schmittinv_1_hyst_pct 21.6 -> 22.6}}

# Cells with TU and TD

# Until the cell table has such cells, the cases add rows for them here and
# simulate the stand-ins in tests/cases in their place
proc adjustable_cells {} {
    lmap cell [cell_table::names schmitt] {expr {[adjustable $cell] ? $cell : [continue]}}
}

set stand_in tests/cases/schmitt_adjustable_stand_in.spice
set stand_ins [expr {[llength [adjustable_cells]] == 0}]
if {$stand_ins} {
    lappend cell_table::rows \
        twindle__schmittinvadj_1 schmitt {A TD TU VGND VNB VPB VPWR Y} {Y "!A"} - \
        twindle__schmittbufadj_1 schmitt {A TD TU VGND VNB VPB VPWR X} {X "A"} -
}

# The bench with the stand-ins, or the committed one once the cells exist
proc adjustable_config {} {
    if {!$::stand_ins} {return $::base}
    set names [cell_table::names schmitt]
    set decks {}
    foreach part {sampled corners} suffix {"" _corners} {
        set includes {}
        if {$part eq "corners"} {
            foreach cell $names {
                if {![adjustable $cell]} {lappend includes "\$ROOT/build/bench/${cell}_sch.spice"}
            }
        }
        lappend includes "\$ROOT/$::stand_in"
        set deck [file join $::scratch hysteresis_stand_in$suffix.sp]
        write_lines $deck [hysteresis::deck $names $includes $hysteresis::step $hysteresis::rate \
            tests/hysteresis_test.tcl $part]
        lappend decks $deck
    }
    return [decks_config [file join $::scratch schmitt_stand_in.toml] {*}$decks]
}

# Our own slow ramp, at half the bench's rate with a tenth of its step: one
# instance of each cell in each setting, its selects tied by port name, on
# the kit's models and the extracted netlists that signoff simulated
proc ramp_thresholds {corner folder} {
    set corner [corner_of $corner]
    set vdd [dict get $corner vdd]
    set rate [expr {$hysteresis::rate / 2}]
    set largest [expr {$hysteresis::step / 10 / $rate}]
    set turn [expr {$vdd / $rate}]
    set lines [list "* hysteresis_test: each adjustable cell in each setting on a slow ramp" \
        {*}[sizing::kit_models [dict get $corner process] 0] \
        ".include \"[file normalize [file join $folder cells.spice]]\""]
    if {$::stand_ins} {lappend lines ".include \"[file normalize $::stand_in]\""}
    lappend lines ".option gmin=1e-15 abstol=1e-15" ".temp [dict get $corner temp]" \
        "Vsup vdd 0 $vdd" "Vin in 0 PWL(0 0 $turn $vdd [expr {2 * $turn}] 0)"
    set measures {}
    foreach cell [adjustable_cells] {
        set short [cell_table::short $cell]
        set output [lindex [dict keys [cell_table::outputs $cell]] 0]
        set inverting [string match "!*" [dict get [cell_table::outputs $cell] $output]]
        foreach {tu td} {0 0 1 0 0 1 1 1} {
            set node ${short}_tu${tu}_td${td}
            set nets [dict create A in TU [expr {$tu ? "vdd" : 0}] TD [expr {$td ? "vdd" : 0}] \
                VGND 0 VNB 0 VPB vdd VPWR vdd $output $node]
            set line X$node
            foreach port [cell_table::ports $cell] {append line " [dict get $nets $port]"}
            lappend lines "$line $cell" "X${node}_load $node 0 0 vdd vdd ${node}_load twindle__inv_1"
            set half [expr {$vdd / 2}]
            lappend measures \
                "meas tran up_$node find v(in) when v($node) = $half [expr {$inverting ? "fall" : "rise"}]=1 to=$turn" \
                "meas tran down_$node find v(in) when v($node) = $half [expr {$inverting ? "rise" : "fall"}]=1 from=$turn"
        }
    }
    lappend lines ".control" "tran $largest [expr {2 * $turn}] 0 $largest" {*}$measures ".endc" ".end"
    set deck [file join $::scratch ramp_[dict get $corner name].sp]
    write_lines $deck $lines
    return [printed_figures [ngspice_output $deck]]
}

# Narrowest hysteresis and shifts from our thresholds, in % of VDD
proc ramp_figures {thresholds vdd} {
    set figures {}
    foreach cell [adjustable_cells] {
        set name [cell_table::short $cell]
        set values {}
        foreach {edge setting} {up tu0_td0 down tu0_td0 up tu1_td0 down tu0_td1} {
            set key ${edge}_${name}_$setting
            if {![dict exists $thresholds $key]} {error "our ramp has no $key"}
            dict set values $edge $setting [dict get $thresholds $key]
        }
        dict with values {
            dict set figures ${name}_hyst_pct [expr {100 * ([dict get $up tu0_td0] - [dict get $down tu0_td0]) / $vdd}]
            dict set figures ${name}_vtp_shift_pct [expr {100 * ([dict get $up tu1_td0] - [dict get $up tu0_td0]) / $vdd}]
            dict set figures ${name}_vtm_shift_pct [expr {100 * ([dict get $down tu0_td0] - [dict get $down tu0_td1]) / $vdd}]
        }
    }
    return $figures
}

# Each threshold of the bench lies within its step of the crossing, so a
# figure from two of them may be off by two steps
proc shift_problems {bench ours limit} {
    set problems {}
    dict for {name value} $ours {
        if {![dict exists $bench $name]} {
            lappend problems "the bench printed no $name"
        } elseif {abs([dict get $bench $name] - $value) > $limit} {
            lappend problems [format "%s: bench %.3f, our ramp %.3f" $name [dict get $bench $name] $value]
        }
    }
    return $problems
}

# Shifts that the bench would print with TU and TD swapped, or doubled
proc swapped_shifts {bench vdd} {
    set swapped {}
    foreach cell [adjustable_cells] {
        set name [cell_table::short $cell]
        dict set swapped ${name}_vtp_shift_pct [expr {100 * ([dict get $bench ${name}_tu0_td1_vtp_mv] \
            - [dict get $bench ${name}_tu0_td0_vtp_mv]) / (1000 * $vdd)}]
        dict set swapped ${name}_vtm_shift_pct [expr {100 * ([dict get $bench ${name}_tu0_td0_vtm_mv] \
            - [dict get $bench ${name}_tu1_td0_vtm_mv]) / (1000 * $vdd)}]
    }
    return [dict merge $bench $swapped]
}

proc doubled_shifts {bench} {
    dict map {name value} $bench {expr {[string match *_shift_pct $name] ? 2 * $value : $value}}
}

array set adjustable_runs {}
proc adjustable_run {corner} {
    if {![info exists ::adjustable_runs($corner)]} {
        set config [adjustable_config]
        set figures [log_figures $config hysteresis $corner]
        set folder [file join build signoff [file rootname [file tail $config]].sim.hysteresis spec hysteresis $corner]
        set vdd [expr {[corner_mv $corner] / 1000}]
        set ours [ramp_figures [ramp_thresholds $corner $folder] $vdd]
        set ::adjustable_runs($corner) [list $figures $ours $vdd]
    }
    return $::adjustable_runs($corner)
}

set corner tt_025C_0v40

test adjustable-figures-$corner "each shift and the narrowest hysteresis agree with a slow ramp of our own within two bench steps" -body {
    lassign [adjustable_run $corner] bench ours vdd
    dict for {name value} $ours {
        puts [format "  %-32s bench %7.3f  our ramp %7.3f" $name [dict get $bench $name] $value]
    }
    shift_problems $bench $ours [expr {200 * $hysteresis::step / $vdd}]
} -result {}

test adjustable-swapped-$corner "a swapped select and a doubled shift are told apart from our ramp" -body {
    lassign [adjustable_run $corner] bench ours vdd
    set limit [expr {200 * $hysteresis::step / $vdd}]
    set swapped [shift_problems [swapped_shifts $bench $vdd] $ours $limit]
    set doubled [shift_problems [doubled_shifts $bench] $ours $limit]
    list [llength $swapped] [llength $doubled]
} -result {4 4}

# Figures of the locked mismatch rows that read this bench
proc mismatch_figures {} {
    set text [read_text signoff/twindle.limits.toml]
    set figures {}
    foreach block [lrange [split [string map {{[[spec]]} \x01} $text] \x01] 1 end] {
        set block [lindex [split [string map {"\n\[" \x02} $block] \x02] 0]
        if {[regexp -line {^samples\s*=} $block] && [regexp -line {^figure\s*=\s*"hysteresis\.(\w+)"} $block -> figure]} {
            lappend figures $figure
        }
    }
    if {[llength $figures] == 0} {error "signoff/twindle.limits.toml has no mismatch row of hysteresis"}
    return $figures
}

# signoff takes no fewer than two samples
test sample-decks-$corner "a mismatch sample at $corner runs the sampled deck alone, and it prints every figure of the mismatch rows" -body {
    set config [adjustable_config]
    catch {exec signoff sim $config hysteresis --corner $corner --samples 2 2>@1} output
    set folder [file join build signoff [file rootname [file tail $config]].sim.hysteresis spec hysteresis]
    set samples [lmap sample {1 2} {
        set log [file join $folder ${corner}_sample_$sample command.log]
        set figures [run_log_figures $log]
        list [lmap figure [mismatch_figures] {expr {[dict exists $figures $figure] ? [continue] : $figure}}] \
            [regexp -all -line {^decks: \w+ is left out of mismatch samples$} [read_text $log]] \
            [llength [glob -nocomplain -directory [file dirname $log] *.log]]
    }]
    list [llength [mismatch_figures]] {*}$samples
} -result {4 {{} 1 2} {{} 1 2}}

# The runner on decks of our own, outside signoff. The header sets the
# supply and there are no cells. Both decks must run to their end.
proc decks_output {folder sampled corners tolerated} {
    write_lines [file join $folder .spiceinit] {"set num_threads=1" "set ng_nomodcheck"}
    set environment [list SIGNOFF_DIR=[file normalize $folder] SIGNOFF_CORNER=made_up SIGNOFF_SEED= \
        SIGNOFF_HEADER=[file normalize tests/cases/decks_header.spice] \
        SIGNOFF_NETLIST=[file normalize tests/cases/decks_cells.spice]]
    if {[catch {exec env {*}$environment tclsh benches/decks.tcl $sampled -nominal $corners 2>@1} output]} {
        error "the runner failed on $sampled: [string range $output end-300 end]"
    }
    set errors [lsearch -all -inline -not -regexp [regexp -all -inline -line {^\s*(?:Error|error:).*$} $output] $tolerated]
    if {[regexp -all {Simulation executed} $output] != 2 || [llength $errors] > 0} {
        error "the decks of $folder did not both end: [string range $output end-300 end]"
    }
    return $output
}

# The bench's own lines on outputs of made-up thresholds, in its two decks
# through its runner. Each output is a PWL source that switches over one
# second centred on the time at which the ramp passes its threshold, so the
# bench reads back exactly that threshold. A missing vtp never switches, and
# a missing vtm never switches back.
proc made_up_run {name cells} {
    set rate $hysteresis::rate
    set vdd 0.4
    set turn [expr {$vdd / $rate}]
    set folder [file join $::scratch made_up_$name]
    file delete -force $folder
    file mkdir $folder
    set decks {}
    foreach part {sampled corners} {
        set lines [list "* hysteresis_test: the bench's $part lines on made-up thresholds" ".param vdd = $vdd" \
            {*}[hysteresis::sources $rate]]
        set crossings {}
        set figures {}
        set received {}
        dict for {cell settings} $cells {
            lassign [cell_table::sensitize twindle__$cell A] - inverting
            set start [expr {$inverting ? $vdd : 0}]
            set other [expr {$inverting ? 0 : $vdd}]
            set placed [hysteresis::placed $cell 1 $part]
            dict for {key levels} $settings {
                set node ${cell}_$key
                if {$node ni $placed} continue
                lassign $levels vtp vtm
                set points [list 0 $start]
                if {$vtp ne ""} {
                    set time [expr {$vtp / $rate}]
                    lappend points [expr {$time - 0.5}] $start [expr {$time + 0.5}] $other
                    if {$vtm ne ""} {
                        set time [expr {2 * $turn - $vtm / $rate}]
                        lappend points [expr {$time - 0.5}] $other [expr {$time + 0.5}] $start
                    }
                }
                lappend points [expr {2 * $turn}] [lindex $points end]
                lappend lines "V$node $node 0 PWL([join $points])"
                lappend crossings {*}[hysteresis::adjustable_crossing_lines $node $inverting]
            }
            lappend received [hysteresis::sampled $cell 1]
            lappend figures {*}[hysteresis::adjustable_figure_lines $cell $part]
        }
        if {$part eq "corners"} {
            lappend lines {*}[hysteresis::received_lines $received]
            lappend crossings {*}[hysteresis::found_lines $received]
        }
        lappend lines ".control" {*}[hysteresis::sweep_lines $hysteresis::step $rate] {*}$crossings {*}$figures \
            ".endc" ".end"
        set deck [file join $folder $part.sp]
        write_lines $deck $lines
        lappend decks $deck
    }
    set output [decks_output $folder {*}$decks {^\s*Error: measure}]
    set printed [dict map {figure value} [printed_figures $output] {format %.3f $value}]
    return [list $printed [regexp -all -inline -line {^\w+: a crossing was not found$} $output]]
}

# Settings in both views, the schematic's vtp lower by offset
proc both_views {settings {offset 0}} {
    set views {}
    dict for {setting levels} $settings {
        lassign $levels vtp vtm
        dict set views ${setting}_x $levels
        dict set views ${setting}_s [list [expr {$vtp - $offset}] $vtm]
    }
    return $views
}

proc picked {printed names} {
    lmap name $names {
        if {![dict exists $printed $name]} {string cat none} else {dict get $printed $name}
    }
}

set widening {tu0_td0 {0.240 0.160} tu1_td0 {0.252 0.160} tu0_td1 {0.240 0.140} tu1_td1 {0.252 0.140}}
set narrowing {tu0_td0 {0.252 0.140} tu1_td0 {0.240 0.140} tu0_td1 {0.252 0.160} tu1_td1 {0.240 0.160}}
set shift_names {hyst_pct vtp_shift_pct vtm_shift_pct}

test made-up-shifts {TU raising vtp by 12 mV and TD lowering vtm by 20 mV at 0.4 V, and the selects the other way} -body {
    set found {}
    foreach {name settings} [list widening $widening narrowing $narrowing] {
        lassign [made_up_run $name [dict create schmittinvadj_1 [both_views $settings] schmittbufadj_1 [both_views $settings]]] printed missing
        foreach cell {schmittinvadj_1 schmittbufadj_1} {
            lappend found $name $cell [picked $printed [lmap figure $shift_names {string cat ${cell}_$figure}]]
        }
        lappend found $missing
    }
    set found
} -result {widening schmittinvadj_1 {20.000 3.000 5.000} widening schmittbufadj_1 {20.000 3.000 5.000} {} narrowing schmittinvadj_1 {28.000 -3.000 -5.000} narrowing schmittbufadj_1 {28.000 -3.000 -5.000} {}}

test made-up-thresholds {each setting's thresholds in mV, from the extracted view} -body {
    lassign [made_up_run thresholds [dict create schmittinvadj_1 [both_views $widening]]] printed missing
    picked $printed {schmittinvadj_1_tu1_td0_vtp_mv schmittinvadj_1_tu1_td0_vtm_mv schmittinvadj_1_tu0_td1_vtp_mv schmittinvadj_1_tu0_td1_vtm_mv}
} -result {252.000 160.000 240.000 140.000}

# Every figure that the bench prints for a cell with TU and TD
proc adjustable_figures {cell} {
    set names {}
    foreach setting [dict keys [select_settings]] {
        foreach figure {vtp_mv vtm_mv hyst_vs_schematic_pct} {lappend names ${cell}_${setting}_$figure}
    }
    foreach figure {hyst_pct vtp_shift_pct vtm_shift_pct hyst_vs_schematic_pct} {lappend names ${cell}_$figure}
    return $names
}

# TU high never switches in the inverter's extraction, and TD high in the
# buffer's does not switch back. Besides the 22 figures, the sampled deck
# prints the four thresholds that it hands on.
test made-up-missing {a setting without a crossing leaves out every figure that reads it, prints no zero and is named} -body {
    set inverter [both_views $widening 0.002]
    dict set inverter tu1_td0_x {"" ""}
    set buffer [both_views $widening 0.002]
    dict set buffer tu0_td1_x {0.240 ""}
    lassign [made_up_run missing [dict create schmittinvadj_1 $inverter schmittbufadj_1 $buffer]] printed missing
    set left_out {}
    foreach cell {schmittinvadj_1 schmittbufadj_1} {
        lappend left_out {*}[lmap name [adjustable_figures $cell] {expr {[dict exists $printed $name] ? [continue] : $name}}]
    }
    set zeros [dict keys [dict filter $printed script {name value} {expr {$value == 0}}]]
    list [dict size $printed] $left_out $missing $zeros
} -result {26 {schmittinvadj_1_tu1_td0_vtp_mv schmittinvadj_1_tu1_td0_vtm_mv schmittinvadj_1_tu1_td0_hyst_vs_schematic_pct schmittinvadj_1_vtp_shift_pct schmittinvadj_1_hyst_vs_schematic_pct schmittbufadj_1_tu0_td1_vtp_mv schmittbufadj_1_tu0_td1_vtm_mv schmittbufadj_1_tu0_td1_hyst_vs_schematic_pct schmittbufadj_1_vtm_shift_pct schmittbufadj_1_hyst_vs_schematic_pct} {{schmittinvadj_1_tu1_td0_x: a crossing was not found} {schmittbufadj_1_tu0_td1_x: a crossing was not found}} {}}

# The inverter's extraction with both selects low never switches back, so
# the corners deck receives no threshold of it
test made-up-missing-sampled {a sampled setting without a crossing leaves out the figures of both decks that read it} -body {
    set inverter [both_views $widening]
    dict set inverter tu0_td0_x {0.240 ""}
    lassign [made_up_run missing_sampled [dict create schmittinvadj_1 $inverter]] printed missing
    set left_out [lmap name [adjustable_figures schmittinvadj_1] {expr {[dict exists $printed $name] ? [continue] : $name}}]
    list [dict size $printed] $left_out $missing
} -result {9 {schmittinvadj_1_tu0_td0_vtp_mv schmittinvadj_1_tu0_td0_vtm_mv schmittinvadj_1_tu0_td0_hyst_vs_schematic_pct schmittinvadj_1_hyst_pct schmittinvadj_1_vtp_shift_pct schmittinvadj_1_vtm_shift_pct schmittinvadj_1_hyst_vs_schematic_pct} {{schmittinvadj_1_tu0_td0_x: a crossing was not found}}}

# The schematic's hysteresis is 100 mV in every setting and the extraction's
# differs by the listed percentages
proc compared_views {percentages} {
    set views {}
    foreach setting [dict keys [select_settings]] percent $percentages {
        set half [expr {0.1 * $percent / 200}]
        dict set views ${setting}_x [list [expr {0.25 + $half}] [expr {0.15 - $half}]]
        dict set views ${setting}_s {0.25 0.15}
    }
    return $views
}

test made-up-largest {the comparison of largest magnitude is picked with its sign, wherever it lies} -body {
    lmap percentages {{2 -4 1 3} {-2 4 -1 -3} {1 -2 3 -5}} {
        lassign [made_up_run largest [dict create schmittinvadj_1 [compared_views $percentages]]] printed
        picked $printed {schmittinvadj_1_hyst_vs_schematic_pct}
    }
} -result {-4.000 4.000 -5.000}

cleanupTests
