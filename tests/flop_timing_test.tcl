# dff_1's setup and hold in the Liberty files, simulated again with a fine step

package require tcltest
namespace import ::tcltest::*
configure -verbose {pass body error}

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
source [file join $root tests lib.tcl]
source [file join $root tcl characterise liberty.tcl]
set cases [file join $root tests cases]

set cell twindle__dff_1

# A constraint holds when Q reaches its new value no later than this share
# past the settled clock-to-Q delay and stays there. The simulated boundary
# must lie within the larger of this share of the Liberty value and this
# floor.
set pushout 0.1
set share 0.05
set floor 2e-12
# Longest time step, as a share of the clock-to-Q delay
set step_share 2e-3

# Setup and hold tables of a flop's Liberty cell, with the clock-to-Q delay
# at the middle clock slew and the lightest load for the runs' pace. Times
# are in seconds.
proc constraint_tables {path cell} {
    set library [characterise::read_liberty $path]
    set found [lmap group [characterise::liberty_groups $library cell] {
        if {[dict get $group names] ne $cell} continue
        set group
    }]
    if {[llength $found] != 1} {error "$path has [llength $found] cells $cell"}
    set cell [lindex $found 0]
    set point [dict create]
    foreach pin [characterise::liberty_groups $cell pin] {
        foreach timing [characterise::liberty_groups $pin timing] {
            set type [characterise::liberty_attribute $timing timing_type]
            foreach edge {rise fall} {
                foreach table [characterise::liberty_groups $timing ${edge}_constraint] {
                    if {$type ni {setup_rising hold_rising}} continue
                    set clocks [characterise::liberty_numbers $table index_1]
                    set datas [characterise::liberty_numbers $table index_2]
                    set values [characterise::liberty_numbers $table values]
                    if {[llength $clocks] != 3 || [llength $datas] != 3 || [llength $values] != 9} {
                        error "$path: $type $edge of $cell is not a 3 x 3 table"
                    }
                    dict set point $type $edge [list $clocks $datas $values]
                }
                foreach table [characterise::liberty_groups $timing cell_$edge] {
                    dict set point cell_$edge [list [characterise::liberty_numbers $table index_1] \
                        [characterise::liberty_numbers $table index_2] [characterise::liberty_numbers $table values]]
                }
            }
        }
    }
    foreach key {setup_rising hold_rising cell_rise cell_fall} {
        if {![dict exists $point $key]} {error "$path: $cell has no $key table"}
    }
    foreach key {setup_rising hold_rising} {
        foreach edge {rise fall} {
            if {![dict exists $point $key $edge]} {error "$path: $cell has no $key ${edge}_constraint"}
        }
    }

    set middle [lindex [dict get $point setup_rising rise] 0 1]
    set delays {}
    foreach edge {rise fall} {
        lassign [dict get $point cell_$edge] slews loads values
        set at [lsearch -exact -real $slews $middle]
        if {$at < 0} {error "$path: the constraints' middle clock slew is not in cell_$edge's index"}
        lappend delays [expr {[lindex $values [expr {$at * [llength $loads]}]] * 1e-9}]
        dict set point load [expr {[lindex $loads 0] * 1e-12}]
        dict unset point cell_$edge
    }
    dict set point delay [tcl::mathfunc::max {*}$delays]
    return $point
}

# One entry of a table as a constraint to simulate
proc table_entry {tables type edge row column} {
    lassign [dict get $tables $type $edge] clocks datas values
    return [dict create type $type kind [expr {$type eq "setup_rising" ? "setup" : "hold"}] edge $edge \
        value [expr {[lindex $values [expr {3 * $row + $column}]] * 1e-9}] \
        clock_slew [expr {[lindex $clocks $row] * 1e-9}] data_slew [expr {[lindex $datas $column] * 1e-9}]]
}

# The middle of each table, and the entry of all four nearest zero
proc chosen_constraints {tables} {
    set chosen {}
    set nearest {}
    foreach type {setup_rising hold_rising} {
        foreach edge {rise fall} {
            set middle [table_entry $tables $type $edge 1 1]
            dict set chosen [dict get $middle kind]_$edge $middle
            for {set entry 0} {$entry < 9} {incr entry} {
                set candidate [table_entry $tables $type $edge [expr {$entry / 3}] [expr {$entry % 3}]]
                if {$nearest eq "" || abs([dict get $candidate value]) < abs([dict get $nearest value])} {
                    set nearest $candidate
                }
            }
        }
    }
    dict set chosen nearest $nearest
    return $chosen
}

# Gaps of a constraint's runs: the Liberty value less and plus its allowance
proc sided_gaps {value} {
    global share floor
    set allowance [expr {max($share * abs($value), $floor)}]
    return [list [expr {$value - $allowance}] [expr {$value + $allowance}]]
}

# Input edges of one run, each a 50% time and a full ramp. Q is first set
# to the opposite of the level that the clock edge at t2 must bring. Setup
# runs move D the gap before t2 and hold runs bring it back the gap after.
proc run_edges {point kind edge gap} {
    set clock_ramp [expr {[dict get $point clock_slew] / 0.6}]
    set data_ramp [expr {[dict get $point data_slew] / 0.6}]
    set settle [expr {3 * [dict get $point delay]}]
    set reach [reach $point]
    if {abs($gap) > $reach} {error "a gap of $gap s lies beyond the run's reach of $reach s"}
    set first $clock_ramp
    set fall [expr {$first + $clock_ramp + $settle}]
    set ready [expr {$fall + ($clock_ramp + $data_ramp) / 2 + $settle}]
    if {$kind eq "setup"} {
        set level [expr {$edge eq "rise"}]
        set t2 [expr {$ready + $reach}]
        set data [list [list [expr {$t2 - $gap}] $data_ramp]]
    } else {
        set level [expr {$edge ne "rise"}]
        set t2 [expr {$ready + $data_ramp + $settle + $reach}]
        set data [list [list $ready $data_ramp] [list [expr {$t2 + $gap}] $data_ramp]]
    }
    set clock [list [list $first $clock_ramp] [list $fall $clock_ramp] [list $t2 $clock_ramp]]
    return [dict create level $level start [expr {!$level}] clock $clock data $data t2 $t2 \
        from [expr {$t2 - $clock_ramp / 2}] end [expr {$t2 + $reach + $data_ramp / 2 + $settle}]]
}

# Piecewise-linear points of a pin that starts at a level and turns over at each edge
proc pwl {vdd start edges} {
    set points [list 0 [expr {$start * $vdd}]]
    set level $start
    foreach edge $edges {
        lassign $edge time ramp
        lappend points [format %.12g [expr {$time - $ramp / 2}]] [expr {$level * $vdd}]
        set level [expr {!$level}]
        lappend points [format %.12g [expr {$time + $ramp / 2}]] [expr {$level * $vdd}]
    }
    return $points
}

# Whether a run held: Q ends at its new level and last crossed half the
# supply no later than the share past the settled delay
proc run_holds {vdd level values delay} {
    global pushout
    set end [dict get $values end]
    if {$level ? $end < 0.9 * $vdd : $end > 0.1 * $vdd} {return 0}
    if {![dict exists $values cross]} {error "Q ends at $end V but its crossing was not measured"}
    return [expr {[dict get $values cross] <= (1 + $pushout) * $delay}]
}

# The settled run's gap: as far from the clock edge as the run reaches.
# A run takes the point's pace and load with its constraint's slews.
proc reach {point} {
    set clock_ramp [expr {[dict get $point clock_slew] / 0.6}]
    set data_ramp [expr {[dict get $point data_slew] / 0.6}]
    return [expr {($clock_ramp + $data_ramp) / 2 + 3 * [dict get $point delay]}]
}

# One deck for a corner: a settled run and the two sided runs of each constraint
proc corner_deck {corner point constraints netlist cell} {
    global step_share
    set vdd [dict get $corner vdd]
    set library [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    set lines [list "* $cell setup and hold at [dict get $corner name]"]
    lappend lines ".lib \"$library\" [dict get $corner process]" ".include \"$netlist\""
    lappend lines ".option method=gear reltol=1e-4 abstol=1e-14 gmin=1e-15" ".temp [dict get $corner temp]"
    lappend lines "vvpwr VPWR 0 $vdd" "vvpb VPB 0 $vdd" "vvgnd VGND 0 0" "vvnb VNB 0 0"
    lappend lines "vclk CLK 0 pwl(0 0 1 0)" "vd D 0 pwl(0 0 1 0)" "cq Q 0 [dict get $point load]"
    lappend lines "xdut CLK D VGND VNB VPB VPWR Q $cell" ".save v(Q)" .control
    set tmax [expr {$step_share * [dict get $point delay]}]
    set runs {}
    dict for {name constraint} $constraints {
        set run_point [dict merge $point $constraint]
        set kind [dict get $constraint kind]
        set edge [dict get $constraint edge]
        set gaps [list [reach $run_point] {*}[sided_gaps [dict get $constraint value]]]
        foreach gap $gaps side {settled short long} {
            set tag ${name}_$side
            set edges [run_edges $run_point $kind $edge $gap]
            set sense [expr {[dict get $edges level] ? "rise" : "fall"}]
            lappend lines "alter @vclk\[pwl\] = \[ [pwl $vdd 0 [dict get $edges clock]] \]"
            lappend lines "alter @vd\[pwl\] = \[ [pwl $vdd [dict get $edges start] [dict get $edges data]] \]"
            lappend lines [format "tran %.4g %.12g 0 %.4g" [expr {$tmax / 10}] \
                [expr {[dict get $edges end] + [dict get $point delay]}] $tmax]
            lappend lines [format "meas tran %s_cross trig at=%.12g targ v(Q) val=%.6g %s=LAST td=%.12g" \
                $tag [dict get $edges t2] [expr {$vdd / 2}] $sense [dict get $edges from]]
            lappend lines [format "meas tran %s_end find v(Q) at=%.12g" $tag [dict get $edges end]]
            lappend runs $tag [dict create name $name side $side gap $gap level [dict get $edges level]]
        }
    }
    lappend lines "echo runs_end" quit .endc .end
    return [list [join $lines \n] $runs]
}

# ngspice on one thread in the deck's folder, with the HSPICE compatibility
# that signoff and the characteriser run. A crossing measure that does not
# trigger prints an error line, which run_measures reads as no crossing.
proc run_deck {deck} {
    set folder [file dirname $deck]
    write_lines [file join $folder .spiceinit] {"set num_threads=1" "set ngbehavior=hsa" "set ng_nomodcheck"}
    if {[catch {exec sh -c {cd "$0" && exec ngspice -b deck.sp 2>&1} $folder} output]} {
        error "ngspice failed on $deck: [string range $output end-300 end]"
    }
    set errors [regexp -all -inline -line {^[ \t]*(?:Error|error:).*$} $output]
    set errors [lsearch -all -inline -not -regexp $errors {^Error: measure\s+\w+_cross\s}]
    if {[llength $errors] > 0} {error "ngspice on $deck: [lindex $errors 0]"}
    return $output
}

# Measures of a run's log, as TAG_cross and TAG_end. A crossing that did not
# trigger is left out, and anything else that is not a number fails.
proc run_measures {text} {
    if {![regexp -line {^runs_end$} $text]} {error "the run ended before its last measure"}
    set values {}
    foreach line [split $text \n] {
        if {[regexp {^(\w+)_(cross|end)\s*=\s*(\S+)} $line -> tag name value]} {
            if {![is_number $value]} {error "$tag $name = '$value' is not a number"}
            dict set values $tag $name $value
        }
    }
    return $values
}

# Verdicts of each constraint from a corner's measures, with how late Q
# crossed in each sided run as a share of the settled delay
proc verdicts {vdd runs values} {
    set found {}
    foreach {tag run} $runs {
        dict with run {}
        if {![dict exists $values $tag end]} {error "no level of Q at the end of run $tag"}
        set measured [dict get $values $tag]
        if {$side eq "settled"} {
            if {![dict exists $measured cross]} {error "Q never takes its new value in the settled run $tag"}
            dict set found $name delay [dict get $measured cross]
            continue
        }
        set delay [dict get $found $name delay]
        set late {}
        if {[dict exists $measured cross]} {set late [expr {[dict get $measured cross] / $delay - 1}]}
        dict set found $name $side [dict create gap $gap holds [run_holds $vdd $level $measured $delay] late $late]
    }
    return $found
}

# Judging a run

test holds-rise-inside {a rising Q just inside the push-out and just past it} -body {
    list [run_holds 0.4 1 {cross 1.0999e-6 end 0.39} 1e-6] [run_holds 0.4 1 {cross 1.1001e-6 end 0.39} 1e-6]
} -result {1 0}

test holds-fall-inside {a falling Q just inside the push-out and just past it} -body {
    list [run_holds 1.8 0 {cross 1.0999e-10 end 0.01} 1e-10] [run_holds 1.8 0 {cross 1.1001e-10 end 0.01} 1e-10]
} -result {1 0}

test holds-end-level {Q just short of and just past 90% at the end, either level} -body {
    list [run_holds 1.0 1 {cross 1e-9 end 0.8999} 1e-9] [run_holds 1.0 1 {cross 1e-9 end 0.9001} 1e-9] \
        [run_holds 1.0 0 {cross 1e-9 end 0.1001} 1e-9] [run_holds 1.0 0 {cross 1e-9 end 0.0999} 1e-9]
} -result {0 1 0 1}

test holds-no-crossing {Q at its new level with no crossing measured} -body {
    failure {run_holds 1.0 1 {end 0.95} 1e-9}
} -match glob -result {1 {*crossing was not measured*}}

test sided-gaps {the allowance is 5% of the value or 2 ps, either sign} -body {
    lmap value [list {*}[sided_gaps 1e-9] {*}[sided_gaps -1e-9] {*}[sided_gaps 1e-11]] {format %.4g $value}
} -result {9.5e-10 1.05e-09 -1.05e-09 -9.5e-10 8e-12 1.2e-11}

test measures-good {a log with a crossing, a level and the end marker} -body {
    run_measures [read_text [file join $cases flop_timing_log.txt]]
} -result {setup_rise_settled {cross 1.200000e-05 end 3.999000e-01} setup_rise_short {end 1.000000e-04}}

test measures-garbled {a level that is no number} -body {
    failure {run_measures [read_text [file join $cases flop_timing_garbled.txt]]}
} -match glob -result {1 {*setup_rise_short end = 'nan' is not a number*}}

test measures-cut-short {a log without its end marker} -body {
    failure {run_measures [read_text [file join $cases flop_timing_cut.txt]]}
} -match glob -result {1 {*ended before its last measure*}}

test verdicts-settled-missing {a settled run whose Q never crosses} -body {
    set runs {setup_rise_settled {name setup_rise side settled gap 1e-5 level 1}}
    failure {verdicts 0.4 $runs {setup_rise_settled {end 0.0}}}
} -match glob -result {1 {*never takes its new value*}}

test verdicts-sided {a short run that fails and a long one that holds, against the settled delay} -body {
    set runs {setup_rise_settled {name setup_rise side settled gap 1e-5 level 1}
        setup_rise_short {name setup_rise side short gap 1e-6 level 1}
        setup_rise_long {name setup_rise side long gap 2e-6 level 1}}
    set values {setup_rise_settled {cross 1e-6 end 0.4} setup_rise_short {cross 1.2e-6 end 0.4}
        setup_rise_long {cross 1.05e-6 end 0.4}}
    set found [verdicts 0.4 $runs $values]
    list [dict get $found setup_rise short holds] [dict get $found setup_rise long holds] \
        [format %.3f [dict get $found setup_rise short late]] [format %.3f [dict get $found setup_rise long late]]
} -result {0 1 0.200 0.050}

test deck-broken {a deck that ngspice cannot read} -body {
    set folder [file join $root build test flop_timing broken]
    file mkdir $folder
    file copy -force [file join $cases flop_timing_broken.sp] [file join $folder deck.sp]
    failure {run_deck [file join $folder deck.sp]}
} -match glob -result {1 {*ngspice*}}

test tables-missing {a Liberty file that is not there} -body {
    failure {constraint_tables [file join $cases flop_timing_none.lib] $cell}
} -match glob -result {1 {*cannot read*}}

test tables-no-hold {a flop whose Liberty cell has no hold tables} -body {
    failure {constraint_tables [file join $cases flop_timing_no_hold.lib] $cell}
} -match glob -result {1 {*has no hold_rising table*}}

test tables-garbled {a table that holds no number} -body {
    failure {constraint_tables [file join $cases flop_timing_garbled.lib] $cell}
} -match glob -result {1 {*holds '0.1x5'*}}

test tables-pace {the slower clock-to-Q edge at the middle slew and lightest load, either way, and the load} -body {
    set first [constraint_tables [file join $cases flop_timing.lib] $cell]
    set second [constraint_tables [file join $cases flop_timing.lib] made_up__dff_2]
    lmap value [list [dict get $first delay] [dict get $second delay] [dict get $first load]] {format %.4g $value}
} -result {8e-10 7.5e-10 5e-16}

test chosen-middle {the middle of each table in seconds, with its slews} -body {
    set chosen [chosen_constraints [constraint_tables [file join $cases flop_timing.lib] $cell]]
    set middle {}
    foreach name {setup_rise setup_fall hold_rise hold_fall} {
        lappend middle [format %.4g [dict get $chosen $name value]]
    }
    lappend middle [format %.4g [dict get $chosen setup_rise clock_slew]] [format %.4g [dict get $chosen setup_rise data_slew]]
} -result {1.5e-10 2.5e-10 -5e-11 6e-11 3e-10 4e-10}

test chosen-nearest {the entry nearest zero over all four tables, in a later table and in an earlier one} -body {
    lmap name [list $cell made_up__dff_2] {
        set nearest [dict get [chosen_constraints [constraint_tables [file join $cases flop_timing.lib] $name]] nearest]
        list [dict get $nearest type] [dict get $nearest edge] [format %.4g [dict get $nearest value]] \
            [format %.4g [dict get $nearest clock_slew]] [format %.4g [dict get $nearest data_slew]]
    }
} -result {{hold_rising rise -1e-11 1e-10 1e-10} {setup_rising fall -5e-12 1e-10 1e-10}}

# Each corner's setup and hold against runs with a step of a five hundredth
# of the clock-to-Q delay. Both sides of a constraint's allowance are judged,
# at the middle of each table and at the one entry nearest zero.

foreach name {tt_025C_0v40 ss_025C_0v40 ff_n40C_1v95 ss_100C_1v60} {
    set corner [corner_of $name]
    set folder [file join $root build test flop_timing $name]
    file delete -force $folder
    file mkdir $folder
    set failed [catch {
        set tables [constraint_tables [file join $root lib twindle__$name.lib] $cell]
        set constraints [chosen_constraints $tables]
        lassign [corner_deck $corner $tables $constraints [file join $root build extracted $cell.spice] $cell] text runs
        write_lines [file join $folder deck.sp] [list $text]
        set values [run_measures [run_deck [file join $folder deck.sp]]]
        verdicts [dict get $corner vdd] $runs $values
    } found]
    foreach which {setup_rise setup_fall hold_rise hold_fall nearest} {
        test $which-$name "$which of dff_1 at $name lies within 5% or 2 ps of a fine run" -body {
            if {$failed} {error $found}
            set constraint [dict get $constraints $which]
            set verdict [dict get $found $which]
            set report [format "%s %s, D %s, clock slew %.4g s, data slew %.4g s: Liberty %.4g s, settled delay %.4g s" \
                $name [dict get $constraint kind] [dict get $constraint edge] [dict get $constraint clock_slew] \
                [dict get $constraint data_slew] [dict get $constraint value] [dict get $verdict delay]]
            foreach side {short long} {
                set run [dict get $verdict $side]
                set late [dict get $run late]
                append report [format ", at %.4g s %s" [dict get $run gap] [expr {[dict get $run holds] ? "holds" : "fails"}]]
                if {$late ne ""} {append report [format " (Q %.1f%% past)" [expr {100 * $late}]]}
            }
            puts $report
            list [dict get $verdict short holds] [dict get $verdict long holds]
        } -result {0 1}
    }
}

cleanupTests
