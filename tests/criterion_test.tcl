# The criteria of min_supply and hysteresis, held against simulations of our own

package require tcltest
namespace import ::tcltest::*
configure -verbose {pass body error}

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tests lib.tcl]
source [file join $root tcl cells.tcl]
source [file join $root benches study sizing.tcl]
cd $root

set corner tt_025C_0v40
set work [file join build criteria]
set cases [file join tests cases]
file mkdir $work

# Cells with TU and TD

# Settings of a cell's selects, each tied by port name, or one setting
# without selects. We name them here rather than take the bench's, so that a
# select swapped in the bench shows.
proc settings {cell} {
    set inputs [cell_table::inputs $cell]
    if {"TU" ni $inputs || "TD" ni $inputs} {return {"" {}}}
    return {tu0_td0 {TU 0 TD 0} tu1_td0 {TU 1 TD 0} tu0_td1 {TU 0 TD 1} tu1_td1 {TU 1 TD 1}}
}

proc selects {cell setting power} {
    dict map {pin level} [dict get [settings $cell] $setting] {expr {$level ? $power : 0}}
}

# Until the cell table has such cells, the suite adds rows for them here and
# simulates the stand-ins in tests/cases in their place
set stand_in tests/cases/schmitt_adjustable_stand_in.spice
set stand_in_rows {}
if {[llength [lmap cell [cell_table::names schmitt] {expr {[dict size [settings $cell]] > 1 ? $cell : [continue]}}]] == 0} {
    set stand_in_rows {
        twindle__schmittinvadj_1 schmitt {A TD TU VGND VNB VPB VPWR Y} {Y "!A"} -
        twindle__schmittbufadj_1 schmitt {A TD TU VGND VNB VPB VPWR X} {X "A"} -
    }
    lappend cell_table::rows {*}$stand_in_rows
}
set stand_ins [lmap {cell - - - -} $stand_in_rows {set cell}]

# Options

proc spice_options {} {
    if {![regexp -line {^options\s*=\s*"([^"]+)"} [read_text signoff/twindle.toml] -> options]} {
        error "signoff/twindle.toml has no \[spice\] options"
    }
    return $options
}

# Extracted netlists of the chained cells, once, and the stand-ins' own file
# for theirs. signoff extract empties its report folder first, so ours gets
# its own, away from the sign-off run beside us.
proc netlists {} {
    if {[info exists ::netlists]} {return $::netlists}
    set cells [cell_table::names logic schmitt]
    set extracted [lmap cell $cells {expr {$cell in $::stand_ins ? [continue] : $cell}}]
    set folder [file join $::work extracted]
    file delete -force $folder
    if {[catch {exec signoff extract signoff/twindle.toml {*}$extracted -j 1 \
            --out [file join $::work extract] --to $folder 2>@1} output]} {
        error "signoff extract failed: $output"
    }
    set paths {}
    foreach cell $cells {
        set path [expr {$cell in $::stand_ins ? $::stand_in : [file join $folder $cell.spice]}]
        if {![file exists $path]} {error "signoff extract wrote no $path"}
        dict set paths $cell $path
    }
    return [set ::netlists $paths]
}

# Each netlist once, as the stand-ins share a file
proc netlist_files {} {
    lsort -unique [dict values [netlists]]
}

# Bench runs

# Copies of benches/ and tcl/, patched or clean, each with its decks and a
# scratch configuration. They are made inside the first case that needs them.
array set copies {}
proc bench_copy {name bench {patch ""}} {
    if {[info exists ::copies($name)]} {return $::copies($name)}
    set folder [file join $::work $name]
    file delete -force $folder
    file mkdir $folder
    file copy benches tcl $folder
    if {$patch ne "" && [catch {exec patch -p1 -s -d $folder -i [file normalize $patch]} output]} {
        error "$patch does not apply: $output"
    }
    lassign [copy_decks $folder $bench] first corners
    return [set ::copies($name) [scratch_config [file join $::work $name.toml] [deck_pattern $bench] \
        "\\1$first -nominal $corners\""]]
}

# Both decks of a bench that the criteria read, written by the copy's own
# generator in an interpreter of its own. Our stand-in rows join its table,
# and the stand-ins' file takes the place of their schematics.
proc copy_decks {folder bench} {
    set parts [dict get {min_supply {fixed adjustable} hysteresis {sampled corners}} $bench]
    set names [dict get {min_supply {min_supply min_supply_adj} hysteresis {hysteresis hysteresis_corners}} $bench]
    set generator [interp create]
    $generator eval [list source [file join $folder benches $bench.tcl]]
    $generator eval [list lappend cell_table::rows {*}$::stand_in_rows]
    set decks {}
    foreach part $parts name $names {
        set command "tclsh benches/$bench.tcl, part $part, in tests/criterion_test.tcl"
        if {$bench eq "min_supply"} {
            set cells [$generator eval [list min_supply::chained $part]]
            if {$part eq "fixed"} {lappend cells {*}[cell_table::names tie]}
            set script [list min_supply::deck $part [schematics $cells] staircase $command]
        } else {
            set cells [expr {$part eq "corners" ? [cell_table::names schmitt] : [lmap cell [cell_table::names schmitt] \
                {expr {$cell in $::stand_ins ? $cell : [continue]}}]}]
            set script [list hysteresis::deck [cell_table::names schmitt] [schematics $cells] \
                [$generator eval {set hysteresis::step}] [$generator eval {set hysteresis::rate}] $command $part]
        }
        set deck [file join $folder benches $name.sp]
        write_deck $deck [$generator eval $script]
        lappend decks $deck
    }
    interp delete $generator
    return $decks
}

proc schematics {cells} {
    set paths {}
    foreach cell $cells {
        lappend paths [expr {$cell in $::stand_ins ? "\$ROOT/$::stand_in" : "\$ROOT/build/bench/${cell}_sch.spice"}]
    }
    return [lsort -unique $paths]
}

# Figures and run folder, one run each. The figures come from the run's log,
# because signoff sim cuts its line short after 30 figures.
array set runs {}
proc bench_run {config bench corner} {
    if {![info exists ::runs($config,$bench)]} {
        catch {exec signoff sim $config $bench --corner $corner --samples 0 2>@1} output
        if {![regexp -line {runs in (\S+)\s*$} $output -> folder]} {
            error "signoff sim names no run folder for $bench"
        }
        set folder [file join $folder $bench $corner]
        set ::runs($config,$bench) [list [run_log_figures [bench_log $folder]] $folder]
    }
    return $::runs($config,$bench)
}

# Full-precision values of a run log
proc log_values {path pattern} {
    set values {}
    foreach line [split [read_text $path] \n] {
        if {![regexp {^(\w+)\s+=\s+(\S+)\s*$} $line -> name value]} continue
        if {![regexp $pattern $name]} continue
        if {![is_number $value]} {error "$path: $name = '$value' is not a number"}
        dict set values $name $value
    }
    return $values
}

# Our own ngspice runs

# The kit's section without mismatch, read as the sizing study reads it
proc kit_models {process} {
    return [sizing::kit_models $process 0]
}

proc spice_header {title corner netlists} {
    set lines [list "* $title" {*}[kit_models [dict get $corner process]]]
    foreach path $netlists {
        lappend lines ".include \"[file normalize $path]\""
    }
    lappend lines ".option [spice_options]" ".temp [dict get $corner temp]"
    return $lines
}

# Plain ngspice on one thread, in our own folder. signoff sets ngbehavior=hsa
# and we do not, which moves no node of our decks by more than 1 uV. stdbuf
# keeps a note on stderr, such as one on gmin stepping, out of a printed line.
proc spice {deck} {
    set channel [open [file join $::work .spiceinit] w]
    puts $channel "set num_threads=1\nset ng_nomodcheck"
    close $channel
    set here [pwd]
    cd $::work
    catch {exec stdbuf -oL ngspice -b [file tail $deck] 2>@1} output
    cd $here
    return $output
}

# Instance lines
proc instance_line {name cell nets} {
    set line X$name
    foreach port [cell_table::ports $cell] {
        if {![dict exists $nets $port]} {error "$cell port $port has no net"}
        append line " [dict get $nets $port]"
    }
    return "$line $cell"
}

proc write_deck {path lines} {
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return $path
}

# Values of each printed point
proc point_values {text points names} {
    set values {}
    set point {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[regexp {^point (\S+)$} $line -> opened]} {
            if {[dict exists $values $opened]} {error "point $opened comes twice"}
            set point $opened
            dict set values $point {}
            continue
        }
        if {$line eq "end"} {
            set point {}
            continue
        }
        if {$point eq ""} continue
        if {![regexp {^(\S+)\s*=\s*(\S+)$} $line -> name value] || ![is_number $value]} {
            error "point $point: line does not parse: $line"
        }
        dict set values $point $name $value
    }
    foreach point $points {
        if {![dict exists $values $point]} {error "no point $point in the output"}
        foreach name $names {
            if {![dict exists $values $point $name]} {error "point $point has no value $name"}
        }
    }
    return $values
}

# Chains

# Four stages and their levels, in a setting of the cell's selects or none
proc chain_lines {cell input power {setting ""}} {
    set name [cell_table::short $cell][expr {$setting eq "" ? "" : "_$setting"}]
    set output [lindex [dict keys [cell_table::outputs $cell]] 0]
    lassign [cell_table::sensitize $cell A] side inverting
    set level [expr {$input eq "high"}]
    set previous [expr {$level ? $power : 0}]
    set lines {}
    set levels {}
    for {set stage 1} {$stage <= 4} {incr stage} {
        set node ${name}_${input}_$stage
        set nets [dict merge [list VGND 0 VNB 0 VPB $power VPWR $power A $previous $output $node] \
            [dict map {pin high} $side {expr {$high ? $power : 0}}] [selects $cell $setting $power]]
        lappend lines [instance_line $node $cell $nets]
        if {$inverting} {set level [expr {!$level}]}
        lappend levels $node $level
        set previous $node
    }
    return [list $lines $levels]
}

# Worst stage, as a share of the supply
proc worst_stage {values levels supply} {
    set worst {}
    set share -1
    foreach {node level} $levels {
        if {![dict exists $values v($node)]} {error "no voltage of $node"}
        set voltage [dict get $values v($node)]
        set distance [expr {($level ? $supply - $voltage : $voltage) / $supply}]
        if {$distance > $share} {
            set worst $node
            set share $distance
        }
    }
    return [list $worst $share]
}

proc holds_within {share} {
    expr {$share <= 0.1}
}

# Lowest supply of each setting's chains, which the deck of the cells with
# TU and TD echoes
proc setting_supplies {path} {
    set supplies {}
    foreach line [split [read_text $path] \n] {
        if {![regexp {^(\w+) holds down to (\S+) mV$} $line -> chain value]} continue
        if {![is_number $value]} {error "$path: $chain holds down to '$value', which is not a number"}
        dict set supplies $chain $value
    }
    return $supplies
}

# What is checked: each cell at its figure, and a cell with TU and TD in each
# setting at that setting's own supply, of which its figure is the highest
proc supply_units {figures supplies} {
    set units {}
    foreach cell [cell_table::names logic schmitt] {
        set short [cell_table::short $cell]
        foreach setting [dict keys [settings $cell]] {
            if {$setting eq ""} {
                set label $cell
                set name ${short}_mv
                set values $figures
            } else {
                set label "$cell $setting"
                set name ${short}_${setting}_x
                set values $supplies
            }
            if {![dict exists $values $name]} {error "no supply $name"}
            set supply [expr {[dict get $values $name] / 1000.0}]
            if {$supply - 0.005 < 0.02 - 1e-9} {error "$label at $supply V has no level below it"}
            lappend units $label $cell $setting $supply
        }
    }
    return $units
}

# Chains at each supply and 5 mV below. Every cell and setting has a supply
# of its own, so one pair of operating points serves all of them.
proc supply_points {name figures supplies} {
    set corner [corner_of $::corner]
    set lines [spice_header "criterion: chains of four at each cell's figure and one step below" \
        $corner [netlist_files]]
    set probes {}
    set sources {}
    set chains {}
    foreach {label cell setting supply} [supply_units $figures $supplies] {
        set power vdd_[cell_table::short $cell][expr {$setting eq "" ? "" : "_$setting"}]
        dict set sources $label [list V$power $supply]
        lappend lines "" "V$power $power 0 $supply"
        lappend probes v($power)
        foreach input {low high} {
            lassign [chain_lines $cell $input $power $setting] more levels
            lappend lines {*}$more
            dict set chains $label $input $levels
            foreach {node -} $levels {lappend probes v($node)}
        }
    }
    lappend lines "" ".control" "op" "echo point figure" "print [join $probes]" "echo end"
    dict for {label source} $sources {
        lassign $source device supply
        lappend lines "alter $device dc = [format %.4f [expr {$supply - 0.005}]]"
    }
    lappend lines "op" "echo point below" "print [join $probes]" "echo end" ".endc" ".end"
    set deck [write_deck [file join $::work supply_$name.sp] $lines]
    set values [point_values [spice $deck] {figure below} $probes]

    set result {}
    dict for {label source} $sources {
        lassign $source device supply
        set levels [concat [dict get $chains $label low] [dict get $chains $label high]]
        set power v([string range $device 1 end])
        foreach point {figure below} {
            set measured [dict get $values $point $power]
            dict set result $label $point [worst_stage [dict get $values $point] $levels $measured]
        }
        dict set result $label supply $supply
    }
    return $result
}

# Breaks of the criterion
proc supply_problems {points} {
    set problems {}
    dict for {cell point} $points {
        lassign [dict get $point figure] node share
        if {![holds_within $share]} {
            lappend problems "$cell at [dict get $point supply] V: $node is [format %.1f [expr {100 * $share}]]% off its rail"
        }
        lassign [dict get $point below] node share
        if {[holds_within $share]} {
            lappend problems "$cell holds 5 mV below its figure: worst $node [format %.1f [expr {100 * $share}]]% off its rail"
        }
    }
    return $problems
}

proc supply_report {points} {
    dict for {label point} $points {
        lassign [dict get $point figure] at share_at
        lassign [dict get $point below] below share_below
        puts [format "  %-32s %4.0f mV  worst %-28s %6.2f%%  5 mV below %-28s %6.2f%%" $label \
            [expr {1000 * [dict get $point supply]}] $at [expr {100 * $share_at}] $below [expr {100 * $share_below}]]
    }
}

# Thresholds

# Input step of the bench's sweep
proc bench_step {deck} {
    set text [read_text $deck]
    if {![regexp -line {^Vin in 0 PWL\(0 0 \{vdd / ([0-9.eE+-]+)\}} $text -> rate]
            || ![regexp -line {^tran (\S+) \S+ 0 (\S+)\s*$} $text -> - largest]
            || ![is_number $rate] || ![is_number $largest]} {
        error "$deck: no ramp rate or largest time step"
    }
    return [list $rate [expr {$rate * $largest}]]
}

# Name, cell and setting of each pair of Schmitt thresholds
proc threshold_keys {} {
    set keys {}
    foreach cell [cell_table::names schmitt] {
        foreach setting [dict keys [settings $cell]] {
            lappend keys [cell_table::short $cell][expr {$setting eq "" ? "" : "_$setting"}] $cell $setting
        }
    }
    return $keys
}

# Extracted thresholds that the bench printed in mV, in V as vtp_NAME_x
proc bench_thresholds {path} {
    set values [log_values $path {_vt[pm]_mv$}]
    set thresholds {}
    foreach {key - -} [threshold_keys] {
        foreach kind {vtp vtm} {
            set name ${key}_${kind}_mv
            if {![dict exists $values $name]} {error "$path has no $name"}
            dict set thresholds ${kind}_${key}_x [expr {[dict get $values $name] / 1000.0}]
        }
    }
    return $thresholds
}

# Ramps across each threshold. The input stops 1 mV short of it, coming from
# the side the cell starts on, then crosses 2 mV at the bench's rate in 1 uV steps.
proc threshold_crossings {name thresholds rate} {
    set corner [corner_of $::corner]
    set vdd [dict get $corner vdd]
    set lines [spice_header "criterion: each Schmitt threshold crossed slowly in a 2 mV window" \
        $corner [netlist_files]]
    lappend lines "Vsup vdd 0 $vdd"
    set window 0.001
    set approach 4
    set start 5
    set stop [expr {$start + 2 * $window / $rate}]
    set measures {}
    foreach {key cell setting} [threshold_keys] {
        set output [lindex [dict keys [cell_table::outputs $cell]] 0]
        lassign [cell_table::sensitize $cell A] - inverting
        foreach kind {vtp vtm} sign {1 -1} from [list 0 $vdd] {
            if {![dict exists $thresholds ${kind}_${key}_x]} {error "no threshold ${kind}_${key}_x"}
            set threshold [dict get $thresholds ${kind}_${key}_x]
            set node ${kind}_$key
            set low [expr {$threshold - $sign * $window}]
            set high [expr {$threshold + $sign * $window}]
            lappend lines "" "Vin_$node in_$node 0 PWL(0 $from $approach $low $start $low $stop $high)"
            set supplies {VGND 0 VNB 0 VPB vdd VPWR vdd}
            lappend lines [instance_line $node $cell [dict merge $supplies [list A in_$node $output out_$node] \
                    [selects $cell $setting vdd]]] \
                [instance_line ${node}_load twindle__inv_1 [dict merge $supplies [list A out_$node Y load_$node]]]
            set edge [expr {($kind eq "vtp") == !$inverting ? "rise" : "fall"}]
            foreach level {half quarter} share {2 4} {
                lappend measures ${level}_$node \
                    "meas tran ${level}_$node find v(in_$node) when v(out_$node) = [expr {$vdd / $share}] $edge=1 from=$start"
            }
        }
    }
    set largest [expr {1e-6 / $rate}]
    lappend lines "" ".control" "tran $largest $stop 0 $largest" {*}[dict values $measures] \
        "echo point crossings" "print [join [dict keys $measures]]" "echo end" ".endc" ".end"
    set deck [write_deck [file join $::work ramp_$name.sp] $lines]
    return [dict get [point_values [spice $deck] crossings [dict keys $measures]] crossings]
}

# Crossings farther than the bench's step
proc threshold_problems {thresholds crossings step} {
    set problems {}
    dict for {name reported} $thresholds {
        regexp {^(vt[pm])_(\w+)_x$} $name -> kind key
        set crossing [dict get $crossings half_${kind}_$key]
        if {abs($crossing - $reported) > $step} {
            lappend problems [format "%s %s: reported %.4f mV, output crosses half at %.4f mV" \
                $key $kind [expr {1000 * $reported}] [expr {1000 * $crossing}]]
        }
    }
    return $problems
}

proc threshold_report {thresholds crossings} {
    dict for {name reported} $thresholds {
        regexp {^(vt[pm])_(\w+)_x$} $name -> kind key
        puts [format "  %-24s %s reported %.4f mV  half %+.4f mV  quarter %+.4f mV" $key $kind \
            [expr {1000 * $reported}] \
            [expr {1000 * ([dict get $crossings half_${kind}_$key] - $reported)}] \
            [expr {1000 * ([dict get $crossings quarter_${kind}_$key] - $reported)}]]
    }
}

proc threshold_check {name config} {
    lassign [bench_run $config hysteresis $::corner] figures folder
    set thresholds [bench_thresholds [bench_log $folder]]
    lassign [bench_step [file join $::work $name benches hysteresis.sp]] rate step
    set crossings [threshold_crossings $name $thresholds $rate]
    threshold_report $thresholds $crossings
    return [threshold_problems $thresholds $crossings $step]
}

proc supply_check {name config} {
    lassign [bench_run $config min_supply $::corner] figures folder
    set points [supply_points $name $figures [setting_supplies [bench_log $folder]]]
    supply_report $points
    return [supply_problems $points]
}

# Readers and picks

test points-parsed {two points read back} -body {
    point_values [read_text [file join $cases criterion_points.txt]] {figure below} {v(vdd_inv_1) v(inv_1_low_1)}
} -result {figure {v(inv_1_low_1) 7.897667e-02 v(vdd_inv_1) 8.500000e-02} below {v(inv_1_low_1) 7.316603e-02 v(vdd_inv_1) 8.000000e-02}}

test points-garbled {a value that is no number} -body {
    failure {point_values [read_text [file join $cases criterion_points_garbled.txt]] {figure below} v(inv_1_low_1)}
} -match glob -result {1 {*point below: line does not parse: v(inv_1_low_1) = 7.3166o3e-02*}}

test points-missing-value {a value that the run did not print} -body {
    failure {point_values [read_text [file join $cases criterion_points_missing.txt]] {figure below} {v(vdd_inv_1) v(inv_1_low_1)}}
} -result {1 {point below has no value v(inv_1_low_1)}}

test points-missing-point {a run cut off before its second point} -body {
    failure {point_values [read_text [file join $cases criterion_points_cut.txt]] {figure below} v(inv_1_low_1)}
} -result {1 {no point below in the output}}

test points-failed-measure {a measure that failed leaves its point empty} -body {
    failure {point_values [read_text [file join $cases criterion_points_failed.txt]] crossings half_vtp_schmittinv_1}
} -result {1 {point crossings has no value half_vtp_schmittinv_1}}

test log-values {full-precision thresholds from a bench's run log} -body {
    log_values [file join $cases criterion_run.txt] {^vt[pm]_\w+_x$}
} -result {vtp_schmittinv_1_x 2.373702e-01 vtm_schmittinv_1_x 1.507205e-01 vtp_schmittbuf_1_x 2.373741e-01 vtm_schmittbuf_1_x 1.506865e-01}

test log-garbled {a threshold that is no number} -body {
    failure {log_values [file join $cases criterion_run_garbled.txt] {^vt[pm]_\w+_x$}}
} -match glob -result {1 {*vtm_schmittinv_1_x = 'nan' is not a number*}}

test worst-first {the worse of two stages, first in order} -body {
    lassign [worst_stage {v(a) 0.35 v(b) 0.002} {a 1 b 0} 0.4] node share
    list $node [format %.4f $share]
} -result {a 0.1250}

test worst-second {the worse of two stages, second in order} -body {
    lassign [worst_stage {v(a) 0.39 v(b) 0.03} {a 1 b 0} 0.4] node share
    list $node [format %.4f $share]
} -result {b 0.0750}

test worst-missing {a stage with no voltage} -body {
    failure {worst_stage {v(a) 0.39} {a 1 b 0} 0.4}
} -result {1 {no voltage of b}}

test holds-limit {10% holds, just past it does not} -body {
    list [holds_within 0.1] [holds_within 0.1001]
} -result {1 0}

test problems-both-ways {a cell off at its figure and one that holds below it} -body {
    supply_problems {
        twindle__inv_1 {figure {inv_1_low_2 0.1001} below {inv_1_low_2 0.2} supply 0.085}
        twindle__buf_1 {figure {buf_1_high_4 0.05} below {buf_1_high_4 0.1} supply 0.085}
        twindle__nor2_1 {figure {nor2_1_low_1 0.1} below {nor2_1_low_1 0.1001} supply 0.115}
    }
} -result {{twindle__inv_1 at 0.085 V: inv_1_low_2 is 10.0% off its rail} {twindle__buf_1 holds 5 mV below its figure: worst buf_1_high_4 10.0% off its rail}}

test chain-levels {a nand2 chain from a high input, B tied to the supply} -body {
    chain_lines twindle__nand2_1 high vdd_nand2_1
} -result {{{Xnand2_1_high_1 vdd_nand2_1 vdd_nand2_1 0 0 vdd_nand2_1 vdd_nand2_1 nand2_1_high_1 twindle__nand2_1} {Xnand2_1_high_2 nand2_1_high_1 vdd_nand2_1 0 0 vdd_nand2_1 vdd_nand2_1 nand2_1_high_2 twindle__nand2_1} {Xnand2_1_high_3 nand2_1_high_2 vdd_nand2_1 0 0 vdd_nand2_1 vdd_nand2_1 nand2_1_high_3 twindle__nand2_1} {Xnand2_1_high_4 nand2_1_high_3 vdd_nand2_1 0 0 vdd_nand2_1 vdd_nand2_1 nand2_1_high_4 twindle__nand2_1}} {nand2_1_high_1 0 nand2_1_high_2 1 nand2_1_high_3 0 nand2_1_high_4 1}}

test instance-missing {a port with no net} -body {
    failure {instance_line x1 twindle__inv_1 {A a VGND 0 VNB 0 VPB vdd VPWR vdd}}
} -result {1 {twindle__inv_1 port Y has no net}}

test chain-buffer {a buf chain from a low input stays low} -body {
    lindex [chain_lines twindle__buf_1 low vdd_buf_1] 1
} -result {buf_1_low_1 0 buf_1_low_2 0 buf_1_low_3 0 buf_1_low_4 0}

test threshold-limit {a crossing just inside the bench's step passes, just past it fails} -body {
    set reported {vtp_schmittinv_1_x 0.2370 vtm_schmittinv_1_x 0.1500 vtp_schmittbuf_1_x 0.2370 vtm_schmittbuf_1_x 0.1500}
    threshold_problems $reported {half_vtp_schmittinv_1 0.23749 half_vtm_schmittinv_1 0.14951
        half_vtp_schmittbuf_1 0.23751 half_vtm_schmittbuf_1 0.14949} 0.0005
} -result {{schmittbuf_1 vtp: reported 237.0000 mV, output crosses half at 237.5100 mV} {schmittbuf_1 vtm: reported 150.0000 mV, output crosses half at 149.4900 mV}}

test thresholds-read {every cell's and setting's thresholds from a bench of decks, in V} -body {
    set thresholds [bench_thresholds [file join $cases criterion_decks_log.txt]]
    list [dict size $thresholds] [format %.7f [dict get $thresholds vtm_schmittinv_1_x]] \
        [format %.7f [dict get $thresholds vtp_schmittinvadj_1_tu1_td0_x]]
} -result {20 0.1425313 0.2478739}

test thresholds-missing {a log without one setting's threshold} -body {
    failure {bench_thresholds [file join $cases criterion_decks_log_missing.txt]}
} -match glob -result {1 {*has no schmittbufadj_1_tu1_td1_vtm_mv}}

test settings-read {each setting's supply as the deck of the cells with TU and TD echoes it} -body {
    set supplies [setting_supplies [file join $cases criterion_settings.txt]]
    list [dict size $supplies] [dict get $supplies schmittinvadj_1_tu1_td0_x] [dict get $supplies schmittbufadj_1_tu0_td0_s]
} -result {16 85 85}

test settings-garbled {a supply that is no number} -body {
    failure {setting_supplies [file join $cases criterion_settings_garbled.txt]}
} -match glob -result {1 {*schmittinvadj_1_tu1_td0_x holds down to '8s', which is not a number}}

# Figures of 100 mV but for inv_1's
proc made_up_figures {} {
    set figures {}
    foreach cell [cell_table::names logic schmitt] {
        dict set figures [cell_table::short $cell]_mv [expr {$cell eq "twindle__inv_1" ? 80 : 100}]
    }
    return $figures
}

test supply-units {a cell with TU and TD is held to each setting's own supply, one without to its figure} -body {
    set picked {}
    foreach {label cell setting supply} [supply_units [made_up_figures] [setting_supplies [file join $cases criterion_settings.txt]]] {
        if {$cell in {twindle__inv_1 twindle__schmittinvadj_1}} {lappend picked $label $supply}
    }
    set picked
} -result {twindle__inv_1 0.08 {twindle__schmittinvadj_1 tu0_td0} 0.08 {twindle__schmittinvadj_1 tu1_td0} 0.085 {twindle__schmittinvadj_1 tu0_td1} 0.08 {twindle__schmittinvadj_1 tu1_td1} 0.085}

test supply-units-missing {a setting whose chains never held} -body {
    set supplies [dict remove [setting_supplies [file join $cases criterion_settings.txt]] schmittbufadj_1_tu1_td1_x]
    failure {supply_units [made_up_figures] $supplies}
} -result {1 {no supply schmittbufadj_1_tu1_td1_x}}

test chain-selects {TU tied to the supply and TD to ground with TU high and TD low} -body {
    lindex [chain_lines twindle__schmittinvadj_1 high vdd_a tu1_td0] 0 0
} -result {Xschmittinvadj_1_tu1_td0_high_1 vdd_a 0 vdd_a 0 0 vdd_a vdd_a schmittinvadj_1_tu1_td0_high_1 twindle__schmittinvadj_1}

test bench-step {the hysteresis bench takes a time point every 0.5 mV of input} -body {
    bench_step benches/hysteresis.sp
} -result {0.0005 0.0005}

test models-section {the typical section of the kit's library, its includes made whole} -body {
    set lines [kit_models tt]
    list [lindex $lines 0] [llength [lsearch -all -glob $lines {.include "*/combined/continuous/models_fet.spice"}]]
} -result {{.param MC_MM_SWITCH=0} 1}

test models-unknown {a section that the library does not have} -body {
    failure {kit_models nokit}
} -match glob -result {1 {*has no whole section nokit}}

test number-nan {nan and inf are no numbers} -body {
    list [is_number nan] [is_number inf] [is_number -7.3e-02] [is_number 85] [is_number 1e]
} -result {0 0 1 1 0}

test corner-known {the corner's process, supply and temperature} -body {
    corner_of $corner
} -result {name tt_025C_0v40 process tt vdd 0.4 temp 25}

test corner-unknown {a corner that the limits do not name} -body {
    failure {corner_of nokit_025C_0v40}
} -result {1 {signoff/twindle.limits.toml has no corner nokit_025C_0v40}}

# The clean benches and each planted fault

proc clean_supply {} {bench_copy clean_min_supply min_supply}
proc clean_hysteresis {} {bench_copy clean_hysteresis hysteresis}
proc fault_supply {} {bench_copy min_supply_criterion_40 min_supply tests/faults/min_supply_criterion_40.patch}
proc fault_hysteresis {} {bench_copy hysteresis_quarter_level hysteresis tests/faults/hysteresis_quarter_level.patch}

# Lines of the patched deck that the clean one lacks
proc patched_lines {clean patched bench} {
    set before [split [read_text [file join $::work $clean benches $bench.sp]] \n]
    set after {}
    foreach line [split [read_text [file join $::work $patched benches $bench.sp]] \n] {
        if {$line ni $before} {lappend after $line}
    }
    return $after
}

test fault-decks "each patch changes its deck, and in the criterion only" -body {
    foreach copy {clean_supply clean_hysteresis fault_supply fault_hysteresis} {$copy}
    set supply [patched_lines clean_min_supply min_supply_criterion_40 min_supply]
    list [llength $supply] [llength [lsearch -all -glob $supply {let ok_*}]] \
        [llength [lsearch -all -regexp $supply {0\.[19] \*}]] \
        [patched_lines clean_hysteresis hysteresis_quarter_level hysteresis]
} -result {16 16 0 {{let half = v(vdd) / 4}}}

# The netlist of a cell in a run: signoff's extraction, or else a file that
# one of the run's decks includes, as the stand-ins' file is
proc simulated_subcircuit {folder cell} {
    set paths [list [file join $folder cells.spice]]
    foreach deck [lsort [glob -directory $folder *.sp]] {
        foreach {- path} [regexp -all -inline -line {^\.include\s+"([^"]+)"\s*$} [read_text $deck]] {
            if {$path ni $paths} {lappend paths $path}
        }
    }
    foreach path $paths {
        if {![catch {subcircuit $path $cell} lines]} {return $lines}
    }
    error "no netlist of the run in $folder has $cell"
}

test extracted-as-simulated "our extraction is the netlist that signoff simulated" -body {
    lassign [bench_run [clean_supply] min_supply $corner] figures folder
    set cells [cell_table::names logic schmitt]
    set differ {}
    dict for {cell path} [netlists] {
        if {[subcircuit $path $cell] ne [simulated_subcircuit $folder $cell]} {
            lappend differ $cell
        }
    }
    list [llength $cells] $differ
} -result {8 {}}

test min_supply-$corner "every chain holds at its figure and fails 5 mV below it" -body {
    supply_check clean_min_supply [clean_supply]
} -result {}

test fault-min_supply_criterion_40 "a 40% criterion leaves chains off their rails at the figures" -body {
    expr {[llength [supply_check min_supply_criterion_40 [fault_supply]]] > 0}
} -result 1

test hysteresis-$corner "the output crosses half the supply within the bench's step of each threshold" -body {
    threshold_check clean_hysteresis [clean_hysteresis]
} -result {}

# The snap hides the crossing level from any second simulation, so each deck
# itself must name half the supply at every threshold measure
proc crossing_problems {copy} {
    set problems {}
    foreach name {hysteresis hysteresis_corners} {
        set deck [split [read_text [file join $::work $copy benches $name.sp]] \n]
        if {[lsearch -exact $deck {let half = v(vdd) / 2}] < 0} {
            lappend problems "$name.sp: no line sets half to v(vdd) / 2"
        }
        set measures [lsearch -all -inline -regexp $deck {^meas tran vt[pm]_}]
        if {[llength $measures] == 0} {lappend problems "$name.sp: no threshold measure"}
        foreach line $measures {
            if {![regexp {when v\(\w+\) = \$half (rise|fall)=1} $line]} {
                lappend problems "$name.sp: not at half the supply: $line"
            }
        }
    }
    return $problems
}

test hysteresis-level-deck "every threshold is read where the output crosses half the supply" -body {
    clean_hysteresis
    crossing_problems clean_hysteresis
} -result {}

test fault-hysteresis_quarter_level-deck "a quarter-supply level in the deck is refused" -body {
    fault_hysteresis
    crossing_problems hysteresis_quarter_level
} -result {{hysteresis.sp: no line sets half to v(vdd) / 2} {hysteresis_corners.sp: no line sets half to v(vdd) / 2}}

test fault-hysteresis_quarter_level "thresholds read at a quarter of the supply are told apart" -body {
    expr {[llength [threshold_check hysteresis_quarter_level [fault_hysteresis]]] > 0}
} -result 1

cleanupTests
