# Flip-flop trials and figures

namespace eval characterise {
    # A setup, hold or pulse width holds when Q reaches its new value no later
    # than this share past the settled clock-to-Q delay, and stays there.
    variable pushout 0.1
    # Bisection stops once its bracket is within this share of the value or
    # this time, whichever is larger. Hold crosses zero inside the slew grid,
    # where a share of the value alone would never stop it.
    variable floor_share 0.01
    variable floor_time 0.5e-12
    # Longest time step of the bisection runs, as a share of the settle time,
    # about a tenth of the push-out window. A step as long as the window read
    # Q's arrival too early where the latch resolves slowly at 0.4 V.
    variable bisection_step 0.01
    # Entries of the slew index for setup and hold (clock and D alike), and
    # for the pulse widths
    variable constraint_entries {0 3 6}
    variable pulse_entry 3
    variable rounds 32
    # The pre-run's window, in multiples of C V / I from the operating points
    variable prerun_span 50
    # Edges that only lead up to a measured one are this many settle times
    # apart (the pre-run's delay plus slew at the load), and a measured edge's
    # window for energy is this many long.
    variable lead_share 2
    variable window_share 5
    # Each leakage state is held this many settle times before it is read.
    # The floating nodes of the clocked stacks take about 1e5 settle times to
    # reach their leakage balance at tt_025C_1v80, and far more when cold.
    variable leakage_hold 1e8
    # A flop's corner runs as three ngspice jobs, each with its own dc and
    # pre-run: the clock-to-Q sweep with energy and leakage, the setup
    # bisections, and the hold and pulse-width bisections. One job alone
    # would take longer than every logic cell's corner together.
    variable parts {setup hold sweep}
}

proc characterise::is_flop {plan} {
    return [expr {[dict exists $plan kind] && [dict get $plan kind] eq "flop"}]
}

# The part of a flop's figures that a plan runs, or all of them
proc characterise::flop_part {plan} {
    variable parts
    if {![dict exists $plan part]} {return all}
    set part [dict get $plan part]
    if {$part ni $parts} {error "characterise: no flop part $part"}
    return $part
}

# Deck of a flip-flop
proc characterise::flop_deck_text {plan stage} {
    variable options
    variable rounds
    set corner [dict get $plan corner]
    set vdd [dict get $corner vdd]
    set cell [dict get $plan cell]
    set output [node [dict get $plan output]]

    set lines [list "* $cell at [dict get $corner name]: [dict get $corner process], $vdd V, [dict get $corner temp] C"]
    lappend lines ".lib \"[dict get $plan models]\" [dict get $corner process]"
    lappend lines ".include \"[dict get $plan netlist]\""
    # A truncation error tolerance of 1 in place of 7 keeps the bisection's
    # runs accurate with a long time step, and the sweep's with a tenth of a slew.
    lappend lines ".option $options trtol=1" ".temp [dict get $corner temp]"
    lappend lines ".param vdd=$vdd load=1e-15 gforce=0"
    lappend lines "xdut [join [lmap port [dict get $plan ports] {node $port}]] $cell"

    lassign [supply_sources $plan] sources saved
    lappend lines {*}$sources
    # Input waveforms are set for each run with alter
    foreach pin [dict get $plan inputs] {
        set name [node $pin]
        lappend lines "v$name $name 0 pwl(0 0 1 0)"
        lappend saved v($name) i(v$name)
    }
    lappend lines "cload_$output $output 0 {load}"
    lappend lines "bforce_$output $output 0 i={gforce}*(v($output)-{vdd/2})"
    lappend saved v($output)
    lappend lines ".save [join $saved]"

    lappend lines .control {*}[flop_dc_commands $plan] "echo dc_end"
    lappend lines "shell tclsh $stage prerun" "source prerun.cmd"
    set part [flop_part $plan]
    if {$part in {all sweep}} {
        lappend lines "shell tclsh $stage sweep" "source sweep.cmd"
    }
    if {$part ne "sweep"} {
        for {set round 0} {$round < $rounds} {incr round} {
            lappend lines "shell tclsh $stage bisect $round" "source bisect_$round.cmd"
        }
    }
    lappend lines "echo characterise_end" quit .endc .end
    return [join $lines \n]\n
}

# Operating points for the drive current
proc characterise::flop_dc_states {plan} {
    set states {}
    foreach clock {0 1} {
        foreach data {0 1} {
            lappend states [dict create [dict get $plan clock] $clock [dict get $plan data] $data]
        }
    }
    return $states
}

proc characterise::flop_dc_commands {plan} {
    set vdd [dict get $plan corner vdd]
    set power [node [supply_port $plan primary_power]]
    set ground [node [supply_port $plan primary_ground]]
    set lines {}
    set index 0
    foreach state [flop_dc_states $plan] {
        lappend lines "alterparam gforce=1" reset
        dict for {pin level} $state {
            set volts [expr {$level * $vdd}]
            lappend lines "alter @v[node $pin]\[pwl\] = \[ 0 $volts 1 $volts \]"
        }
        lappend lines op "let m_dc_${index}_up = -i(v$power)" "print m_dc_${index}_up"
        lappend lines "let m_dc_${index}_down = i(v$ground)" "print m_dc_${index}_down"
        incr index
    }
    lappend lines "alterparam gforce=0"
    return $lines
}

proc characterise::flop_dc_names {plan} {
    set names {}
    for {set index 0} {$index < [llength [flop_dc_states $plan]]} {incr index} {
        lappend names m_dc_${index}_up m_dc_${index}_down
    }
    return $names
}

# With Q held at half the supply, one latch of the flop still holds its value,
# and the operating point may leave it anywhere. The largest supply current is
# then no more than the output's drive, so the window it gives is long enough.
proc characterise::flop_drive {plan values} {
    set amperes [tcl::mathfunc::max {*}[dict values $values]]
    if {$amperes <= 0} {
        error "characterise: the operating points give no current into Q, so the flop does not drive it"
    }
    return $amperes
}

# Input waveform points, from the start level and each edge's 50% time and
# ramp. Edges turn the pin over in turn. Ramps that overlap add, clipped to
# the rails, so a pulse shorter than its ramps is a runt.
proc characterise::pwl_points {vdd level edges} {
    set shapes {}
    set times {0}
    set sign [expr {$level ? -1 : 1}]
    foreach edge [lsort -real -index 0 $edges] {
        lassign $edge time ramp
        set from [expr {$time - $ramp / 2.0}]
        set to [expr {$time + $ramp / 2.0}]
        if {$from < 0} {error "characterise: an input edge at $time s starts before the run"}
        lappend shapes [list $from $to $sign]
        lappend times $from $to
        set sign [expr {-$sign}]
    }
    set points {}
    set last {}
    foreach time [lsort -real -unique $times] {
        set share $level
        foreach shape $shapes {
            lassign $shape from to sign
            if {$time >= $to} {
                set part 1.0
            } elseif {$time <= $from} {
                set part 0.0
            } else {
                set part [expr {($time - $from) / ($to - $from)}]
            }
            set share [expr {$share + $sign * $part}]
        }
        set text [format %.12g $time]
        if {$text eq $last} continue
        set last $text
        lappend points $text [format %.9g [expr {min(1.0, max(0.0, $share)) * $vdd}]]
    }
    return $points
}

# Commands that set up and run one transient
proc characterise::flop_run_commands {plan trial} {
    set vdd [dict get $plan corner vdd]
    set lines [list [format "alterparam load=%.10g" [dict get $trial load]] reset \
        [format "set abstol=%.3g" [dict get $trial abstol]]]
    foreach pin [dict get $plan inputs] {
        set points [pwl_points $vdd [dict get $trial starts $pin] [dict get $trial edges $pin]]
        lappend lines "alter @v[node $pin]\[pwl\] = \[ [join $points] \]"
    }
    set tmax [dict get $trial tmax]
    lappend lines [format "tran %.3g %.12g 0 %.3g" [expr {$tmax / 10}] [dict get $trial tstop] $tmax]
    return $lines
}

# Clock-to-Q run: Q is set low, then rises at the second rising clock edge
# (t2) and falls at the third (t3). D moves half the lead after each falling
# clock edge is over. Each edge before t2 and t3 leaves a lead between its
# ramp and the next, and each measured edge has a settle time before the
# next. Only the measured edges take the clock ramp, and the others that of D.
proc characterise::clock_trial {plan tag load ramp data_ramp lead settle tmax abstol} {
    set clock [dict get $plan clock]
    set data [dict get $plan data]
    set start $data_ramp
    set fall [expr {$start + $data_ramp + $lead}]
    set data_rise [expr {$fall + $data_ramp + $lead / 2}]
    set t2 [expr {$fall + ($data_ramp + $ramp) / 2 + $lead}]
    set fall2 [expr {$t2 + $settle}]
    set data_fall [expr {$fall2 + $data_ramp + $lead / 2}]
    set t3 [expr {$fall2 + ($data_ramp + $ramp) / 2 + $lead}]
    set end [expr {$t3 + $settle}]
    set edges [dict create \
        $clock [list [list $start $data_ramp] [list $fall $data_ramp] [list $t2 $ramp] [list $fall2 $data_ramp] [list $t3 $ramp]] \
        $data [list [list $data_rise $data_ramp] [list $data_fall $data_ramp]]]
    set half [expr {$ramp / 2}]
    set data_half [expr {$data_ramp / 2}]
    set windows [dict create \
        rise [list [expr {$t2 - $half}] [expr {$fall2 - $data_half}]] \
        fall [list [expr {$t3 - $half}] $end] \
        clock_rise [list [expr {$t2 - $half}] [expr {$fall2 - $data_half}]] \
        clock_fall [list [expr {$fall2 - $data_half}] [expr {$data_fall - $data_half}]] \
        data_rise [list [expr {$data_rise - $data_half}] [expr {$t2 - $half}]] \
        data_fall [list [expr {$data_fall - $data_half}] [expr {$t3 - $half}]]]
    return [dict create tag $tag load $load ramp $ramp data_ramp $data_ramp settle $settle \
        tmax $tmax abstol $abstol starts [dict create $clock 0 $data 0] edges $edges \
        t2 $t2 t3 $t3 windows $windows tstop [expr {$end + 0.05 * $settle}] charge 0 input 0]
}

proc characterise::clock_trial_names {plan trial} {
    set tag [dict get $trial tag]
    set names [list ${tag}_d1 ${tag}_t1 ${tag}_d2 ${tag}_t2]
    if {[dict get $trial charge]} {
        foreach port [raised_supplies $plan] {
            foreach edge {rise fall} {
                lappend names ${tag}_q${edge}_[node $port] ${tag}_e${edge}_[node $port]
            }
        }
    }
    if {[dict get $trial input]} {
        foreach pin [dict get $plan inputs] {
            foreach edge {rise fall} {
                lappend names ${tag}_q${edge}_[node $pin] ${tag}_e${edge}_[node $pin]
            }
        }
    }
    return $names
}

proc characterise::clock_trial_commands {plan trial} {
    set vdd [dict get $plan corner vdd]
    set tag [dict get $trial tag]
    set out [node [dict get $plan output]]
    set half [format %.6g [expr {$vdd / 2}]]
    set low [format %.6g [expr {0.2 * $vdd}]]
    set high [format %.6g [expr {0.8 * $vdd}]]
    set lines [flop_run_commands $plan $trial]

    # Delay and slew measures
    foreach edge {rise fall} number {1 2} at [list [dict get $trial t2] [dict get $trial t3]] {
        set from [format %.12g [expr {$at - [dict get $trial ramp] / 2}]]
        set at [format %.12g $at]
        lappend lines "meas tran ${tag}_d$number trig at=$at targ v($out) val=$half $edge=1 td=$from"
        if {$edge eq "rise"} {
            lappend lines "meas tran ${tag}_t$number trig v($out) val=$low rise=1 td=$from targ v($out) val=$high rise=1 td=$from"
        } else {
            lappend lines "meas tran ${tag}_t$number trig v($out) val=$high fall=1 td=$from targ v($out) val=$low fall=1 td=$from"
        }
    }

    # Charge measures
    set sources {}
    if {[dict get $trial charge]} {
        foreach port [raised_supplies $plan] {
            foreach edge {rise fall} {lappend sources $port $edge $edge}
        }
    }
    if {[dict get $trial input]} {
        foreach pin [dict get $plan inputs] {
            set key [expr {$pin eq [dict get $plan clock] ? "clock" : "data"}]
            foreach edge {rise fall} {lappend sources $pin $edge ${key}_$edge}
        }
    }
    foreach {port edge window} $sources {
        lassign [dict get $trial windows $window] from to
        set name [node $port]
        lappend lines [format "meas tran %s_q%s_%s integ i(v%s) from=%.12g to=%.12g" $tag $edge $name $name $from $to]
        lappend lines [format "meas tran %s_e%s_%s find i(v%s) at=%.12g" $tag $edge $name $name $to]
    }
    return $lines
}

proc characterise::clock_trial_figures {trial values} {
    set tag [dict get $trial tag]
    set figures {}
    foreach edge {rise fall} number {1 2} {
        dict set figures $edge [dict create delay [dict get $values ${tag}_d$number] slew [dict get $values ${tag}_t$number]]
    }
    return $figures
}

# Charge into a source over a window, less its standing current at the end
proc characterise::window_charge {trial values port edge window} {
    set tag [dict get $trial tag]
    lassign [dict get $trial windows $window] from to
    set charge [dict get $values ${tag}_q${edge}_[node $port]]
    set standing [dict get $values ${tag}_e${edge}_[node $port]]
    return [expr {-($charge - $standing * ($to - $from))}]
}

# Pre-run at the lightest and heaviest load, with a sharp clock, in windows
# of many times C V / I from the operating points' current
proc characterise::quick_ramp {plan amperes} {
    variable own_guess
    set light [expr {[lindex [dict get $plan loads] 0] * 1e-15}]
    return [round3 [expr {($light + $own_guess) * [dict get $plan corner vdd] / $amperes / 10}]]
}

proc characterise::flop_prerun_trials {plan amperes} {
    variable own_guess
    variable prerun_span
    set loads [dict get $plan loads]
    set ramp [quick_ramp $plan $amperes]
    set trials {}
    foreach weight {light heavy} load_fF [list [lindex $loads 0] [lindex $loads end]] {
        set load [expr {$load_fF * 1e-15}]
        set guess [expr {($load + $own_guess) * [dict get $plan corner vdd] / $amperes}]
        set span [round3 [expr {$prerun_span * $guess}]]
        lappend trials [clock_trial $plan m_pre_$weight $load $ramp $ramp $span $span \
            [round3 [expr {$guess / 20}]] [round3 [expr {$amperes / 1e6}]]]
    }
    return $trials
}

# The drive of each Q edge, as the heavy load's charge over its slew
proc characterise::flop_currents {plan results} {
    variable own_guess
    set heavy [expr {[lindex [dict get $plan loads] end] * 1e-15}]
    set currents {}
    foreach edge {rise fall} {
        set slew [dict get $results 0 0 heavy $edge slew]
        if {$slew <= 0} {error "characterise: the pre-run gives Q a $edge slew of $slew s"}
        dict set currents 0 0 $edge [expr {($heavy + $own_guess) * 0.6 * [dict get $plan corner vdd] / $slew}]
    }
    return $currents
}

proc characterise::flop_prerun_from_log {plan lines} {
    set amperes [flop_drive $plan [measures_in $lines [flop_dc_names $plan] dc_end run.log]]
    set trials [flop_prerun_trials $plan $amperes]
    set names {}
    foreach trial $trials {lappend names {*}[clock_trial_names $plan $trial]}
    set values [measures_in $lines $names prerun_end run.log]
    set results {}
    foreach trial $trials weight {light heavy} {
        dict set results 0 0 $weight [clock_trial_figures $trial $values]
    }
    return [dict create currents [flop_currents $plan $results] results $results]
}

# Clock-to-Q sweep over clock slew and load. The longest time step is a
# tenth of the quicker output slew, where a logic cell's is a twentieth,
# because the flop's delay is many times its slew. With the flop's trtol of 1
# that moved the extracted dff_1's delays at tt_025C_1v80 by under 0.1% and
# its slews by under 0.7%.
proc characterise::flop_sweep_trials {plan pre} {
    variable lead_share
    variable window_share
    set results [dict get $pre results]
    set abstol [current_tolerance [dict get $pre currents]]
    set slews [slew_index $results]
    set data_ramp [expr {[lindex $slews 0] / 0.6}]
    set trials {}
    set i 0
    foreach slew $slews {
        set ramp [expr {$slew / 0.6}]
        set j 0
        foreach load_fF [dict get $plan loads] {
            set load [expr {$load_fF * 1e-15}]
            set pace [pace $plan $results 0 0 $load]
            set trial [clock_trial $plan m_c_i${i}_j$j $load $ramp $data_ramp \
                [expr {$lead_share * [dict get $pace settle]}] [expr {$ramp + $window_share * [dict get $pace settle]}] \
                [expr {[dict get $pace slew] / 10}] $abstol]
            dict set trial charge 1
            dict set trial input [expr {$i == 0 && $j == 0}]
            dict set trial i $i
            dict set trial j $j
            lappend trials $trial
            incr j
        }
        incr i
    }
    return $trials
}

# Input pin energy: at each slew of the index, a run at the light load with
# Q low throughout, in which CLK falls, D rises and falls, and CLK rises again,
# each at that slew and each with the energy window of the sweep after it.
# No output edge is timed here, so the step is left to the truncation error
# up to a tenth of the settle time, as in the bisection.
proc characterise::pin_power_trials {plan pre} {
    variable window_share
    set clock [dict get $plan clock]
    set data [dict get $plan data]
    set results [dict get $pre results]
    set abstol [current_tolerance [dict get $pre currents]]
    set slews [slew_index $results]
    set quick [expr {[lindex $slews 0] / 0.6}]
    set load [expr {[lindex [dict get $plan loads] 0] * 1e-15}]
    set pace [pace $plan $results 0 0 $load]
    set lead [expr {$window_share * [dict get $pace settle]}]
    set trials {}
    set i 0
    foreach slew $slews {
        set ramp [expr {$slew / 0.6}]
        set half [expr {$ramp / 2}]
        set step [expr {$ramp + $lead}]
        set fall [expr {$quick + $quick / 2 + $lead + $half}]
        set rise [expr {$fall + $step}]
        set drop [expr {$rise + $step}]
        set back [expr {$drop + $step}]
        set end [expr {$back + $half + $lead}]
        set windows [dict create clock_fall [list [expr {$fall - $half}] [expr {$rise - $half}]] \
            data_rise [list [expr {$rise - $half}] [expr {$drop - $half}]] \
            data_fall [list [expr {$drop - $half}] [expr {$back - $half}]] \
            clock_rise [list [expr {$back - $half}] $end]]
        lappend trials [dict create tag m_p_i$i i $i load $load tmax [expr {[dict get $pace settle] / 10}] \
            abstol $abstol starts [dict create $clock 0 $data 0] \
            edges [dict create $clock [list [list $quick $quick] [list $fall $ramp] [list $back $ramp]] \
                $data [list [list $rise $ramp] [list $drop $ramp]]] \
            windows $windows tstop [expr {$end + 0.05 * $lead}]]
        incr i
    }
    return $trials
}

proc characterise::pin_power_names {plan trial} {
    set names {}
    foreach window [dict keys [dict get $trial windows]] {
        foreach port [raised_supplies $plan] {
            lappend names [dict get $trial tag]_q${window}_[node $port] [dict get $trial tag]_e${window}_[node $port]
        }
    }
    return $names
}

proc characterise::pin_power_commands {plan trial} {
    set lines [flop_run_commands $plan $trial]
    set tag [dict get $trial tag]
    dict for {window bounds} [dict get $trial windows] {
        lassign $bounds from to
        foreach port [raised_supplies $plan] {
            set name [node $port]
            lappend lines [format "meas tran %s_q%s_%s integ i(v%s) from=%.12g to=%.12g" $tag $window $name $name $from $to]
            lappend lines [format "meas tran %s_e%s_%s find i(v%s) at=%.12g" $tag $window $name $name $to]
        }
    }
    return $lines
}

# Energy from the raised supplies in each window, as {CLK {rise fall} D {rise fall}}
proc characterise::pin_power_figures {plan trial values} {
    set vdd [dict get $plan corner vdd]
    set figures {}
    dict for {window bounds} [dict get $trial windows] {
        lassign [split $window _] key edge
        set pin [dict get $plan [expr {$key eq "clock" ? "clock" : "data"}]]
        set energy 0.0
        foreach port [raised_supplies $plan] {
            set energy [expr {$energy + $vdd * [window_charge $trial $values $port $window $window]}]
        }
        dict set figures $pin $edge $energy
    }
    return $figures
}

# Leakage walk: one run that visits every state of CLK, D and Q, each held
# until the supply currents settle, read halfway and at its end. The time
# step is left to the truncation error, and the current tolerance is the
# operating points'.
proc characterise::leakage_walk {plan pre} {
    variable dc_abstol
    variable leakage_hold
    set clock [dict get $plan clock]
    set data [dict get $plan data]
    set results [dict get $pre results]
    set load [expr {[lindex [dict get $plan loads] 0] * 1e-15}]
    set ramp [expr {[lindex [slew_index $results] 0] / 0.6}]
    set hold [expr {$ramp + $leakage_hold * [settle_time $plan $results 0 0 $load]}]
    set output [dict get $plan output]
    set moves [list $clock $data $data $clock $data $clock $data $data $clock $data]
    set levels [dict create $clock 0 $data 0]
    set edges [dict create $clock {} $data {}]
    set states {}
    set time $ramp
    foreach pin $moves {
        dict lappend edges $pin [list $time $ramp]
        if {$pin eq $clock && ![dict get $levels $clock]} {dict set levels $output [dict get $levels $data]}
        dict set levels $pin [expr {![dict get $levels $pin]}]
        set time [expr {$time + $hold}]
        if {[dict exists $levels $output]} {
            lappend states [dict create at [expr {$time - $ramp}] half [expr {$time - $hold / 2}] levels $levels]
        }
    }
    return [dict create tag m_leak load $load starts [dict create $clock 0 $data 0] edges $edges \
        tmax [expr {$hold / 20}] abstol $dc_abstol tstop [expr {$time + 0.05 * $hold}] states $states]
}

# Each state once, in the walk's order
proc characterise::leakage_states {walk} {
    set seen {}
    set states {}
    foreach state [dict get $walk states] {
        set key [dict get $state levels]
        if {$key in $seen} continue
        lappend seen $key
        lappend states $state
    }
    return $states
}

proc characterise::leakage_sources {plan levels} {
    set sources [raised_supplies $plan]
    foreach pin [dict get $plan inputs] {
        if {[dict get $levels $pin]} {lappend sources $pin}
    }
    return $sources
}

proc characterise::leakage_walk_names {plan walk} {
    set names {}
    set index 0
    foreach state [leakage_states $walk] {
        foreach port [leakage_sources $plan [dict get $state levels]] {
            lappend names m_leak_${index}_[node $port] m_leak_${index}_[node $port]_half
        }
        incr index
    }
    return $names
}

proc characterise::leakage_walk_commands {plan walk} {
    set lines [flop_run_commands $plan $walk]
    set index 0
    foreach state [leakage_states $walk] {
        foreach port [leakage_sources $plan [dict get $state levels]] {
            set name [node $port]
            lappend lines [format "meas tran m_leak_%d_%s find i(v%s) at=%.12g" $index $name $name [dict get $state at]]
            lappend lines [format "meas tran m_leak_%d_%s_half find i(v%s) at=%.12g" $index $name $name [dict get $state half]]
        }
        incr index
    }
    return $lines
}

# A state's power must agree within 1% between the two readings, or within
# what the current tolerance allows for each source.
proc characterise::leakage_walk_figures {plan walk values} {
    variable dc_abstol
    set vdd [dict get $plan corner vdd]
    set leakage {}
    set index 0
    foreach state [leakage_states $walk] {
        set watts 0.0
        set earlier 0.0
        set sources [leakage_sources $plan [dict get $state levels]]
        foreach port $sources {
            set watts [expr {$watts - $vdd * [dict get $values m_leak_${index}_[node $port]]}]
            set earlier [expr {$earlier - $vdd * [dict get $values m_leak_${index}_[node $port]_half]}]
        }
        if {abs($watts - $earlier) > 0.01 * abs($watts) + [llength $sources] * $vdd * $dc_abstol} {
            error "characterise: the leakage of state [when_text [dict get $state levels]]\
                moves from $earlier to $watts W over the second half of its hold"
        }
        dict set leakage [when_text [dict get $state levels]] [expr {max(0.0, $watts)}]
        incr index
    }
    return $leakage
}

# Bisections: setup and hold for each D edge over clock and D slews, and the
# high and low pulse widths of CLK at the middle slew. Each holds at a gap
# at or above its value and fails below it. The bracket's ends leave three
# settle times at the light load between D and the clock's ramp.
proc characterise::bisections {plan pre} {
    variable constraint_entries
    variable bisection_step
    variable pulse_entry
    set results [dict get $pre results]
    set slews [slew_index $results]
    set load [expr {[lindex [dict get $plan loads] 0] * 1e-15}]
    set pace [pace $plan $results 0 0 $load]
    set settle [dict get $pace settle]
    set quick [expr {[lindex $slews 0] / 0.6}]
    set common [dict create load $load quick $quick settle $settle \
        tmax [expr {$bisection_step * $settle}] abstol [current_tolerance [dict get $pre currents]]]
    set found {}
    foreach kind {setup hold} {
        foreach edge {rise fall} {
            foreach i $constraint_entries {
                foreach j $constraint_entries {
                    set clock_ramp [expr {[lindex $slews $i] / 0.6}]
                    set data_ramp [expr {[lindex $slews $j] / 0.6}]
                    set reach [expr {($clock_ramp + $data_ramp) / 2 + 3 * $settle}]
                    lappend found [dict merge $common [dict create tag m_${kind}_${edge}_i${i}_j$j \
                        kind $kind edge $edge i $i j $j clock_ramp $clock_ramp data_ramp $data_ramp \
                        low [expr {-$reach}] high $reach]]
                }
            }
        }
    }
    set ramp [expr {[lindex $slews $pulse_entry] / 0.6}]
    foreach edge {rise fall} {
        lappend found [dict merge $common [dict create tag m_pulse_$edge kind pulse edge $edge \
            i $pulse_entry clock_ramp $ramp data_ramp $quick low 0.0 high [expr {$ramp + 4 * $settle}]]]
    }
    return [part_bisections $plan $found]
}

proc characterise::part_bisections {plan bisections} {
    switch -- [flop_part $plan] {
        sweep {return {}}
        setup {set kinds setup}
        hold {set kinds {hold pulse}}
        default {return $bisections}
    }
    return [lmap bisection $bisections {expr {[dict get $bisection kind] in $kinds ? $bisection : [continue]}}]
}

# One bisection run at a gap. Setup runs take D's edge before the clock's by
# the gap, hold runs after it, and pulse runs give CLK a high (rise) or low
# (fall) pulse of that width, all between 50% points. Q is first set to the
# opposite of the value that the measured rising edge at t2 must bring. Each
# step waits one settle time (the pre-run's delay plus slew at the light load)
# and the run ends three after the last clock edge.
proc characterise::bisection_trial {plan bisection gap tag} {
    set clock [dict get $plan clock]
    set data [dict get $plan data]
    foreach key {quick settle clock_ramp data_ramp high} {
        set $key [dict get $bisection $key]
    }
    set first $quick
    set fall [expr {$first + $quick + 2 * $settle}]
    set clock_edges [list [list $first $quick] [list $fall $quick]]
    set edge [dict get $bisection edge]
    set tail [expr {$clock_ramp / 2 + 3 * $settle}]
    switch -- [dict get $bisection kind] {
        setup {
            set level [expr {$edge eq "rise"}]
            set start [expr {!$level}]
            set t2 [expr {$fall + $quick / 2 + $data_ramp / 2 + $settle + $high}]
            set data_edges [list [list [expr {$t2 - $gap}] $data_ramp]]
            lappend clock_edges [list $t2 $clock_ramp]
            set end [expr {$t2 + $tail}]
        }
        hold {
            set level [expr {$edge ne "rise"}]
            set start [expr {!$level}]
            set moved [expr {$fall + $quick / 2 + $data_ramp / 2 + $settle}]
            set t2 [expr {$moved + $data_ramp + $settle + $high}]
            set data_edges [list [list $moved $data_ramp] [list [expr {$t2 + $gap}] $data_ramp]]
            lappend clock_edges [list $t2 $clock_ramp]
            set end [expr {$t2 + $tail}]
        }
        pulse {
            set level 1
            set start 0
            if {$edge eq "rise"} {
                set moved [expr {$fall + $quick + $settle}]
                set t2 [expr {$moved + $quick / 2 + $settle + $clock_ramp / 2}]
                lappend clock_edges [list $t2 $clock_ramp] [list [expr {$t2 + $gap}] $clock_ramp]
                set end [expr {$t2 + $high + $tail}]
            } else {
                set moved [expr {$first + $quick / 2 + $settle}]
                set clock_edges [list [list $first $quick]]
                set t2 [expr {$moved + $quick / 2 + $settle + $high + $clock_ramp}]
                lappend clock_edges [list [expr {$t2 - $gap}] $clock_ramp] [list $t2 $clock_ramp]
                set end [expr {$t2 + $tail}]
            }
            set data_edges [list [list $moved $quick]]
        }
    }
    return [dict create tag $tag load [dict get $bisection load] tmax [dict get $bisection tmax] \
        abstol [dict get $bisection abstol] starts [dict create $clock 0 $data $start] \
        edges [dict create $clock $clock_edges $data $data_edges] t2 $t2 end $end level $level \
        tstop [expr {$end + 0.05 * $settle}] from [expr {$t2 - $clock_ramp / 2}]]
}

# The first round runs both ends of the bracket. The holding end gives the
# settled delay (_w) and must end at the new level (_e), and at the failing
# end Q must never cross half the supply after the clock edge (_x of the run
# tagged _far). Every later run is judged by Q at the deadline (_v), its
# extreme from there to the end (_x) and its level at the end (_e).
proc characterise::bisection_names {tag first} {
    if {$first} {return [list ${tag}_w ${tag}_e ${tag}_far_x]}
    return [list ${tag}_v ${tag}_x ${tag}_e]
}

proc characterise::bisection_commands {plan trial first {delay 0}} {
    variable pushout
    set vdd [dict get $plan corner vdd]
    set out [node [dict get $plan output]]
    set tag [dict get $trial tag]
    set edge [expr {[dict get $trial level] ? "rise" : "fall"}]
    set extreme [expr {[dict get $trial level] ? "min" : "max"}]
    set lines [flop_run_commands $plan $trial]
    set end [format %.12g [dict get $trial end]]
    if {$first} {
        lappend lines [format "meas tran %s_w trig at=%.12g targ v(%s) val=%.6g %s=LAST td=%.12g" \
            $tag [dict get $trial t2] $out [expr {$vdd / 2}] $edge [dict get $trial from]]
    } else {
        set deadline [format %.12g [expr {[dict get $trial t2] + (1 + $pushout) * $delay}]]
        lappend lines "meas tran ${tag}_v find v($out) at=$deadline"
        lappend lines "meas tran ${tag}_x $extreme v($out) from=$deadline to=$end"
    }
    lappend lines "meas tran ${tag}_e find v($out) at=$end"
    return $lines
}

proc characterise::far_end_commands {plan trial} {
    set out [node [dict get $plan output]]
    set tag [dict get $trial tag]
    set extreme [expr {[dict get $trial level] ? "max" : "min"}]
    return [concat [flop_run_commands $plan $trial] [list [format "meas tran %s_x %s v(%s) from=%.12g to=%.12g" \
        $tag $extreme $out [dict get $trial t2] [dict get $trial end]]]]
}

# Whether Q reached and kept its new value by the deadline
proc characterise::bisection_holds {vdd level values tag} {
    set half [expr {$vdd / 2}]
    set at [dict get $values ${tag}_v]
    set extreme [dict get $values ${tag}_x]
    set end [dict get $values ${tag}_e]
    if {$level} {
        return [expr {$at > $half && $extreme > $half && $end >= 0.9 * $vdd}]
    }
    return [expr {$at < $half && $extreme < $half && $end <= 0.1 * $vdd}]
}

proc characterise::bisection_floor {value} {
    variable floor_share
    variable floor_time
    return [expr {max($floor_share * abs($value), $floor_time)}]
}

# Next gap of a bisection, or nothing once it is done
proc characterise::bisection_gap {state} {
    if {[dict get $state done]} {return {}}
    if {[dict get $state round] == 0} {return [dict get $state high]}
    return [expr {([dict get $state low] + [dict get $state high]) / 2.0}]
}

proc characterise::bisection_start {bisection} {
    return [dict create round 0 done 0 delay {} low [dict get $bisection low] \
        high [dict get $bisection high] gaps {}]
}

# One round's outcome: for the first, the settled delay and whether Q moved
# at the failing end, and for the others whether the run held
proc characterise::bisection_step {state outcome} {
    set gap [bisection_gap $state]
    dict lappend state gaps $gap
    if {[dict get $state round] == 0} {
        lassign $outcome delay moved
        if {$delay <= 0} {error "settled clock-to-Q delay of $delay s"}
        if {$moved} {error "Q takes its new value even at the bracket's end, [format %.4g [dict get $state low]] s"}
        dict set state delay $delay
    } else {
        dict set state [expr {$outcome ? "high" : "low"}] $gap
    }
    dict incr state round
    set width [expr {[dict get $state high] - [dict get $state low]}]
    if {$width <= [bisection_floor [dict get $state high]]} {
        dict set state done 1
    }
    return $state
}

# Bisection states after the given number of rounds, from the log's lines
proc characterise::bisection_replay {plan bisections lines count {path run.log}} {
    set vdd [dict get $plan corner vdd]
    set states [lmap bisection $bisections {bisection_start $bisection}]
    for {set round 0} {$round < $count} {incr round} {
        set names {}
        foreach bisection $bisections state $states {
            if {[dict get $state done]} continue
            set tag [dict get $bisection tag]_r$round
            lappend names {*}[bisection_names $tag [expr {$round == 0}]]
        }
        if {[llength $names] == 0} break
        set values [measures_in $lines $names bisect_${round}_end $path]
        set next {}
        foreach bisection $bisections state $states {
            if {![dict get $state done]} {
                set tag [dict get $bisection tag]_r$round
                if {$round == 0} {
                    set trial [bisection_trial $plan $bisection [bisection_gap $state] $tag]
                    set level [dict get $trial level]
                    set end [dict get $values ${tag}_e]
                    if {$level ? $end < 0.9 * $vdd : $end > 0.1 * $vdd} {
                        error "characterise: [dict get $bisection tag] ends its settled run at $end V"
                    }
                    set far [dict get $values ${tag}_far_x]
                    set outcome [list [dict get $values ${tag}_w] [expr {$level ? $far > $vdd / 2 : $far < $vdd / 2}]]
                } else {
                    set trial [bisection_trial $plan $bisection [bisection_gap $state] $tag]
                    set outcome [bisection_holds $vdd [dict get $trial level] $values $tag]
                }
                if {[catch {bisection_step $state $outcome} state]} {
                    error "characterise: [dict get $bisection tag]: $state"
                }
            }
            lappend next $state
        }
        set states $next
    }
    return $states
}

proc characterise::bisection_round_commands {plan bisections states round} {
    set lines {}
    foreach bisection $bisections state $states {
        set gap [bisection_gap $state]
        if {$gap eq ""} continue
        set tag [dict get $bisection tag]_r$round
        set trial [bisection_trial $plan $bisection $gap $tag]
        lappend lines {*}[bisection_commands $plan $trial [expr {$round == 0}] [dict get $state delay]]
        if {$round == 0} {
            set far [bisection_trial $plan $bisection [dict get $bisection low] ${tag}_far]
            lappend lines {*}[far_end_commands $plan $far]
        }
    }
    return $lines
}

# Constraint figures once every bisection is done
proc characterise::constraint_figures {bisections states} {
    variable rounds
    set figures {}
    foreach bisection $bisections state $states {
        if {![dict get $state done]} {
            error "characterise: [dict get $bisection tag] is not done after $rounds rounds"
        }
        set key [list [dict get $bisection kind] [dict get $bisection edge]]
        if {[dict get $bisection kind] ne "pulse"} {
            lappend key [dict get $bisection i] [dict get $bisection j]
        }
        dict set figures {*}$key [dict create value [dict get $state high] low [dict get $state low] \
            delay [dict get $state delay] rounds [dict get $state round]]
    }
    return $figures
}

# Stages run from the deck
proc characterise::flop_stage {plan step round} {
    # Once a round has nothing to run, neither has any later one, and the
    # replay of the whole log would cost each of them a second or more
    if {$step eq "bisect" && $round > 0 && [idle_script bisect_[expr {$round - 1}].cmd]} {
        write_script bisect_$round.cmd [list "echo bisect_${round}_end"]
        return
    }
    set lines [log_lines run.log]
    switch -- $step {
        prerun {
            set amperes [flop_drive $plan [measures_in $lines [flop_dc_names $plan] dc_end run.log]]
            set commands {}
            foreach trial [flop_prerun_trials $plan $amperes] {
                lappend commands {*}[clock_trial_commands $plan $trial]
            }
            write_script prerun.cmd [concat $commands {"echo prerun_end"}]
        }
        sweep {
            set pre [flop_prerun_from_log $plan $lines]
            set commands {}
            foreach trial [flop_sweep_trials $plan $pre] {
                lappend commands {*}[clock_trial_commands $plan $trial]
            }
            foreach trial [pin_power_trials $plan $pre] {
                lappend commands {*}[pin_power_commands $plan $trial]
            }
            lappend commands {*}[leakage_walk_commands $plan [leakage_walk $plan $pre]]
            write_script sweep.cmd [concat $commands {"echo sweep_end"}]
        }
        bisect {
            set pre [flop_prerun_from_log $plan $lines]
            set bisections [bisections $plan $pre]
            set states [bisection_replay $plan $bisections $lines $round]
            set commands [bisection_round_commands $plan $bisections $states $round]
            write_script bisect_$round.cmd [concat $commands [list "echo bisect_${round}_end"]]
        }
        default {error "characterise: unknown stage $step"}
    }
}

# A stage script with no command but its closing echo
proc characterise::idle_script {path} {
    if {[catch {open $path r} channel]} {
        error "characterise: cannot read $path"
    }
    set lines [split [string trim [read $channel]] \n]
    close $channel
    if {[lindex $lines 0] ne "*ng_script"} {
        error "characterise: $path is no stage script"
    }
    return [expr {[llength $lines] == 2 && [regexp {^echo \S+_end$} [lindex $lines 1]]}]
}

# Flip-flop figures from the log
proc characterise::flop_results {plan path} {
    variable rounds
    set lines [log_lines $path]
    set pre [flop_prerun_from_log $plan $lines]
    set results {}
    if {[flop_part $plan] in {all sweep}} {
        set results [flop_sweep_results $plan $pre $lines $path]
    }
    if {[flop_part $plan] ne "sweep"} {
        set bisections [bisections $plan $pre]
        set states [bisection_replay $plan $bisections $lines $rounds $path]
        dict set results constraints [constraint_figures $bisections $states]
    }
    measures_in $lines {} characterise_end $path
    return $results
}

# Clock-to-Q tables, pin energy, capacitance and leakage from a sweep's log
proc characterise::flop_sweep_results {plan pre lines path} {
    set trials [flop_sweep_trials $plan $pre]
    set walk [leakage_walk $plan $pre]
    set powers [pin_power_trials $plan $pre]
    set names [leakage_walk_names $plan $walk]
    foreach trial $trials {lappend names {*}[clock_trial_names $plan $trial]}
    foreach trial $powers {lappend names {*}[pin_power_names $plan $trial]}
    set values [measures_in $lines $names sweep_end $path]

    # Input pin energy by slew. The clock's own energy on a rising edge is
    # taken off Q's, so that a clock edge that switches Q is not counted twice.
    set pin_power {}
    foreach trial $powers {
        dict for {pin edges} [pin_power_figures $plan $trial $values] {
            dict for {edge energy} $edges {
                set row [expr {[dict exists $pin_power $pin $edge] ? [dict get $pin_power $pin $edge] : {}}]
                dict set pin_power $pin $edge [linsert $row end $energy]
            }
        }
    }
    set clock_rise [dict get $pin_power [dict get $plan clock] rise]

    set vdd [dict get $plan corner vdd]
    set slews [slew_index [dict get $pre results]]
    set seen {}
    set capacitance {}
    foreach trial $trials {
        set figures [clock_trial_figures $trial $values]
        foreach edge {rise fall} {
            set energy 0.0
            foreach port [raised_supplies $plan] {
                set energy [expr {$energy + $vdd * [window_charge $trial $values $port $edge $edge]}]
            }
            if {$edge eq "rise"} {
                set energy [expr {$energy - [dict get $trial load] * $vdd * $vdd}]
            }
            set energy [expr {$energy - [lindex $clock_rise [dict get $trial i]]}]
            dict set figures $edge energy $energy
        }
        dict set seen [dict get $trial i] [dict get $trial j] $figures
        if {[dict get $trial input]} {
            foreach pin [dict get $plan inputs] {
                set key [expr {$pin eq [dict get $plan clock] ? "clock" : "data"}]
                dict set capacitance $pin {0 0} [dict create \
                    rise [expr {[window_charge $trial $values $pin rise ${key}_rise] / $vdd}] \
                    fall [expr {-[window_charge $trial $values $pin fall ${key}_fall] / $vdd}]]
            }
        }
    }
    set tables {}
    foreach edge {rise fall} {
        foreach kind {delay slew energy} {
            set table {}
            for {set i 0} {$i < [llength $slews]} {incr i} {
                set row {}
                for {set j 0} {$j < [llength [dict get $plan loads]]} {incr j} {
                    lappend row [dict get $seen $i $j $edge $kind]
                }
                lappend table $row
            }
            dict set tables $edge $kind $table
        }
    }
    set arc [dict create output [dict get $plan output] related [dict get $plan clock] \
        sense non_unate type rising_edge tables $tables]

    return [dict create leakage [leakage_walk_figures $plan $walk $values] arcs [list $arc] \
        capacitance $capacitance slews $slews pin_power $pin_power]
}

# Figures of a flop's parts as one set. Parts must not give the same figure.
proc characterise::merged_parts {old new} {
    set merged $old
    dict for {key value} $new {
        if {$key eq "constraints" && [dict exists $merged constraints]} {
            dict for {kind figures} $value {
                if {[dict exists $merged constraints $kind]} {
                    error "characterise: two parts give the $kind constraints"
                }
                dict set merged constraints $kind $figures
            }
        } elseif {[dict exists $merged $key]} {
            error "characterise: two parts give the figure $key"
        } else {
            dict set merged $key $value
        }
    }
    return $merged
}
