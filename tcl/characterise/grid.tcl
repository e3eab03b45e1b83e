# Pre-run and sweep grids

namespace eval characterise {
    # Capacitance added to a load to guess the pre-run's window before the
    # cell's own is known.
    variable own_guess 2e-15
    variable slew_margin 1.2
    variable points 7
    # The operating points' current tolerance sits well below the inv_1
    # leakage at ss_025C_0v40, which is about 1 fA.
    variable dc_abstol 1e-16
}

proc characterise::round3 {value} {
    return [expr {double([format %.3g $value])}]
}

# Worst value and its key
proc characterise::worst {values {pick max}} {
    if {[dict size $values] == 0} {error "characterise: nothing to choose from"}
    set first 1
    dict for {key value} $values {
        if {$first || ($pick eq "max" ? $value > $best_value : $value < $best_value)} {
            set best $key
            set best_value $value
            set first 0
        }
    }
    return [list $best $best_value]
}

# Output edges per input edge
proc characterise::output_edges {arc side function} {
    set high [evaluate $function [dict merge $side [list [dict get $arc related] 1]]]
    return [expr {$high ? {rise fall} : {fall rise}}]
}

proc characterise::function_of {plan output} {
    return [dict get [dict get $plan outputs] $output]
}

# Pre-run drive-current points
proc characterise::dc_points {plan} {
    set points {}
    set index 0
    foreach arc [dict get $plan arcs] {
        set side_index 0
        foreach side [dict get $arc sides] {
            set function [function_of $plan [dict get $arc output]]
            lassign [output_edges $arc $side $function] first second
            foreach edge [list $first $second] related [list 1 0] {
                lappend points [dict create name m_dc_a${index}_s${side_index}_$edge \
                    arc $index side $side_index edge $edge \
                    levels [dict merge $side [list [dict get $arc related] $related]] \
                    output [dict get $arc output]]
            }
            incr side_index
        }
        incr index
    }
    return $points
}

proc characterise::dc_commands {plan} {
    set lines {}
    set power [supply_port $plan primary_power]
    set ground [supply_port $plan primary_ground]
    foreach point [dc_points $plan] {
        lappend lines {*}[level_params $plan [dict get $point levels] [dict get $point levels]]
        foreach output [dict keys [dict get $plan outputs]] {
            set gain [expr {$output eq [dict get $point output] ? 1 : 0}]
            lappend lines "alterparam gforce_[node $output]=$gain"
        }
        lappend lines reset op
        if {[dict get $point edge] eq "rise"} {
            lappend lines "let [dict get $point name] = -i(v[node $power])"
        } else {
            lappend lines "let [dict get $point name] = i(v[node $ground])"
        }
        lappend lines "print [dict get $point name]"
    }
    foreach output [dict keys [dict get $plan outputs]] {
        lappend lines "alterparam gforce_[node $output]=0"
    }
    return $lines
}

proc characterise::dc_names {plan} {
    return [lmap point [dc_points $plan] {dict get $point name}]
}

# Drive currents
proc characterise::drive_currents {plan values} {
    set currents {}
    foreach point [dc_points $plan] {
        set amperes [dict get $values [dict get $point name]]
        if {$amperes <= 0} {
            error "characterise: [dict get $point name] drives $amperes A into its output, so the cell does not switch"
        }
        dict set currents [dict get $point arc] [dict get $point side] [dict get $point edge] $amperes
    }
    return $currents
}

# The transients' current tolerance is a millionth of the weakest drive. A
# fixed 1e-16 A fails at 1.8 V, where rounding in the large companion
# conductances of a tiny first step is bigger than that. The scripts use set,
# because ngspice ignores the option command in a sourced script.
proc characterise::current_tolerance {currents} {
    set amperes {}
    dict for {arc sides} $currents {
        dict for {side edges} $sides {lappend amperes {*}[dict values $edges]}
    }
    return [round3 [expr {[tcl::mathfunc::min {*}$amperes] / 1e6}]]
}

# Pre-run transients
proc characterise::prerun_transients {plan currents} {
    variable own_guess
    if {[dict size $currents] == 0} {return {}}
    set abstol [current_tolerance $currents]
    set vdd [dict get $plan corner vdd]
    set loads [dict get $plan loads]
    set light [expr {[lindex $loads 0] * 1e-15}]
    set heavy [expr {[lindex $loads end] * 1e-15}]
    set transients {}
    dict for {arc sides} $currents {
        dict for {side edges} $sides {
            set amperes [tcl::mathfunc::min {*}[dict values $edges]]
            set ramp [round3 [expr {($light + $own_guess) * $vdd / $amperes / 10}]]
            foreach weight {light heavy} load [list $light $heavy] {
                set guess [expr {($load + $own_guess) * $vdd / $amperes}]
                lappend transients [window [dict create tag m_pre_a${arc}_s${side}_$weight \
                    arc $arc side $side weight $weight load $load ramp $ramp abstol $abstol \
                    charge 0 input 0] \
                    [expr {10 * $guess}] [expr {$guess / 50}]]
            }
        }
    }
    return $transients
}

# Two-edge transient window
proc characterise::window {transient settle step} {
    set ramp [dict get $transient ramp]
    set t1 [expr {$ramp / 2}]
    set t2 [expr {$t1 + $ramp + $settle}]
    set t3 [expr {$t2 + $ramp + $settle}]
    # The run goes a little past the last window, whose end current is read.
    set tstop [expr {$t3 + 0.05 * $settle}]
    return [dict merge $transient [dict create t1 [round3 $t1] t2 [round3 $t2] t3 [round3 $t3] \
        tstop [round3 $tstop] tmax [round3 $step]]]
}

# Pre-run delay and slew
proc characterise::prerun_results {plan transients values} {
    set results {}
    foreach transient $transients {
        set tag [dict get $transient tag]
        set arc [lindex [dict get $plan arcs] [dict get $transient arc]]
        set side [lindex [dict get $arc sides] [dict get $transient side]]
        set edges [output_edges $arc $side [function_of $plan [dict get $arc output]]]
        foreach edge $edges number {1 2} {
            dict set results [dict get $transient arc] [dict get $transient side] [dict get $transient weight] $edge \
                [dict create delay [dict get $values ${tag}_d$number] slew [dict get $values ${tag}_t$number]]
        }
    }
    return $results
}

# The index runs in equal ratios from the fastest output slew at the lightest
# load to past the slowest at the heaviest, so a cell driven by its own kind
# at any load of the table stays inside it.
proc characterise::slew_index {results} {
    variable slew_margin
    variable points
    set fastest {}
    set slowest {}
    dict for {arc sides} $results {
        dict for {side loads} $sides {
            dict for {edge figures} [dict get $loads light] {
                lappend fastest [dict get $figures slew]
            }
            dict for {edge figures} [dict get $loads heavy] {
                lappend slowest [dict get $figures slew]
            }
        }
    }
    set low [tcl::mathfunc::min {*}$fastest]
    set high [expr {$slew_margin * [tcl::mathfunc::max {*}$slowest]}]
    if {$low <= 0 || $high <= $low} {
        error "characterise: the pre-run gives slews from $low to $high s, which make no index"
    }
    set index {}
    for {set at 0} {$at < $points} {incr at} {
        lappend index [round3 [expr {$low * pow($high / $low, double($at) / ($points - 1))}]]
    }
    return $index
}

# Interpolated pre-run figures
proc characterise::pace {plan results arc side load} {
    set loads [dict get $plan loads]
    set light [expr {[lindex $loads 0] * 1e-15}]
    set heavy [expr {[lindex $loads end] * 1e-15}]
    set share [expr {($load - $light) / ($heavy - $light)}]
    set longest 0
    set quickest {}
    foreach edge {rise fall} {
        set near [dict get $results $arc $side light $edge]
        set far [dict get $results $arc $side heavy $edge]
        foreach kind {delay slew} {
            set $kind [expr {[dict get $near $kind] + $share * ([dict get $far $kind] - [dict get $near $kind])}]
        }
        set longest [expr {max($longest, $delay + $slew)}]
        lappend quickest $slew
    }
    return [dict create settle $longest slew [tcl::mathfunc::min {*}$quickest]]
}

proc characterise::settle_time {plan results arc side load} {
    return [dict get [pace $plan $results $arc $side $load] settle]
}

# Each edge gets its ramp and eight times the pre-run's delay plus slew, so
# the supply current has settled where its standing part is read. The time
# step is a twentieth of the quicker output slew, because a slow input still
# gives a fast output edge in a cell with gain (a buffer).
proc characterise::sweep_transients {plan pre} {
    if {[llength [dict get $plan arcs]] == 0} {return {}}
    set results [dict get $pre results]
    set abstol [current_tolerance [dict get $pre currents]]
    set slews [slew_index $results]
    set transients {}
    set arc_index 0
    foreach arc [dict get $plan arcs] {
        for {set side 0} {$side < [llength [dict get $arc sides]]} {incr side} {
            set i 0
            foreach slew $slews {
                set ramp [expr {$slew / 0.6}]
                set j 0
                foreach load_fF [dict get $plan loads] {
                    set load [expr {$load_fF * 1e-15}]
                    set pace [pace $plan $results $arc_index $side $load]
                    lappend transients [window [dict create tag m_a${arc_index}_s${side}_i${i}_j$j \
                        arc $arc_index side $side load $load ramp $ramp i $i j $j abstol $abstol \
                        charge 1 input [expr {$i == 0 && $j == 0}]] \
                        [expr {$ramp + 8 * [dict get $pace settle]}] [expr {[dict get $pace slew] / 20}]]
                    incr j
                }
                incr i
            }
        }
        incr arc_index
    }
    lappend transients {*}[select_transients $plan $pre $slews $abstol]
    return $transients
}

# A select input's capacitance is taken as any other pin's, at the first grid
# point of the first arc, once for each state of the other inputs.
proc characterise::select_transients {plan pre slews abstol} {
    set inputs [dict get $plan inputs]
    set selects [select_inputs $inputs [dict get $plan outputs]]
    if {[llength $selects] == 0} {return {}}
    set ramp [expr {[lindex $slews 0] / 0.6}]
    set load [expr {[lindex [dict get $plan loads] 0] * 1e-15}]
    set pace [pace $plan [dict get $pre results] 0 0 $load]
    set transients {}
    foreach pin $selects {
        set state_index 0
        foreach state [input_states [lsearch -all -inline -exact -not $inputs $pin]] {
            lappend transients [window [dict create tag m_sel_[node $pin]_s$state_index \
                select $pin levels $state state $state_index load $load ramp $ramp \
                abstol $abstol charge 0 input 1] \
                [expr {$ramp + 8 * [dict get $pace settle]}] [expr {[dict get $pace slew] / 20}]]
            incr state_index
        }
    }
    return $transients
}

proc characterise::node {port} {
    return [string tolower $port]
}

proc characterise::supply_port {plan type} {
    dict for {port facts} [dict get $plan supplies] {
        if {[dict get $facts type] eq $type} {return $port}
    }
    error "characterise: [dict get $plan cell] has no $type supply"
}

# Supplies counted for energy
proc characterise::raised_supplies {plan} {
    set raised {}
    dict for {port facts} [dict get $plan supplies] {
        if {[dict get $facts level]} {lappend raised $port}
    }
    return $raised
}

# Input levels, waveform parameters, tolerance and the transient of one run
proc characterise::run_commands {plan transient start after} {
    set lines [level_params $plan $start $after]
    foreach name {load ramp t1 t2} {
        lappend lines [format "alterparam %s=%.10g" $name [dict get $transient $name]]
    }
    lappend lines reset [format "set abstol=%.3g" [dict get $transient abstol]]
    lappend lines [format "tran %.3g %s 0 %s" [expr {[dict get $transient tmax] / 10}] [dict get $transient tstop] [dict get $transient tmax]]
    return $lines
}

proc characterise::level_params {plan start after} {
    set vdd [dict get $plan corner vdd]
    set lines {}
    foreach pin [dict get $plan inputs] {
        lappend lines "alterparam s_[node $pin]=[expr {[dict get $start $pin] * $vdd}]"
        lappend lines "alterparam e_[node $pin]=[expr {[dict get $after $pin] * $vdd}]"
    }
    return $lines
}

# Sources for energy and capacitance
proc characterise::charged_ports {plan transient} {
    set ports {}
    if {[dict get $transient charge]} {
        set ports [raised_supplies $plan]
    }
    if {[dict get $transient input]} {
        lappend ports in
    }
    return $ports
}

# Transient measure names
proc characterise::transient_names {plan transient} {
    set tag [dict get $transient tag]
    if {[dict exists $transient select]} {
        set names {}
        foreach output [dict keys [dict get $plan outputs]] {
            lappend names ${tag}_low_[node $output] ${tag}_high_[node $output]
        }
    } else {
        set names [list ${tag}_d1 ${tag}_t1 ${tag}_d2 ${tag}_t2]
    }
    foreach port [charged_ports $plan $transient] {
        foreach number {1 2} {
            lappend names ${tag}_q${number}_[node $port] ${tag}_e${number}_[node $port]
        }
    }
    return $names
}

proc characterise::transient_commands {plan transient} {
    if {[dict exists $transient select]} {return [select_commands $plan $transient]}
    set vdd [dict get $plan corner vdd]
    set arc [lindex [dict get $plan arcs] [dict get $transient arc]]
    set side [lindex [dict get $arc sides] [dict get $transient side]]
    set related [dict get $arc related]
    set output [dict get $arc output]
    set edges [output_edges $arc $side [function_of $plan $output]]
    set tag [dict get $transient tag]

    set lines [run_commands $plan $transient [dict merge $side [list $related 0]] [dict merge $side [list $related 1]]]

    # Delay and slew measures
    set half [format %.6g [expr {$vdd / 2}]]
    set low [format %.6g [expr {0.2 * $vdd}]]
    set high [format %.6g [expr {0.8 * $vdd}]]
    set in [node $related]
    set out [node $output]
    foreach edge $edges input {rise fall} number {1 2} {
        lappend lines "meas tran ${tag}_d$number trig v($in) val=$half $input=1 targ v($out) val=$half $edge=1"
        if {$edge eq "rise"} {
            lappend lines "meas tran ${tag}_t$number trig v($out) val=$low rise=1 targ v($out) val=$high rise=1"
        } else {
            lappend lines "meas tran ${tag}_t$number trig v($out) val=$high fall=1 targ v($out) val=$low fall=1"
        }
    }

    lappend lines {*}[charge_commands $plan $transient $in]
    return $lines
}

# Charge measures
proc characterise::charge_commands {plan transient in} {
    set tag [dict get $transient tag]
    set bounds [list [dict get $transient t1] [dict get $transient t2] [dict get $transient t3]]
    set lines {}
    foreach port [charged_ports $plan $transient] {
        set source [expr {$port eq "in" ? "v$in" : "v[node $port]"}]
        foreach number {1 2} {
            set from [lindex $bounds [expr {$number - 1}]]
            set to [lindex $bounds $number]
            set name [node $port]
            lappend lines "meas tran ${tag}_q${number}_$name integ i($source) from=$from to=$to"
            lappend lines "meas tran ${tag}_e${number}_$name find i($source) at=$to"
        }
    }
    return $lines
}

# The select pin rises and falls, and every output's lowest and highest
# level over the run show whether it kept its rail.
proc characterise::select_commands {plan transient} {
    set levels [dict get $transient levels]
    set pin [dict get $transient select]
    set tag [dict get $transient tag]
    set lines [run_commands $plan $transient [dict merge $levels [list $pin 0]] [dict merge $levels [list $pin 1]]]
    foreach output [dict keys [dict get $plan outputs]] {
        set out [node $output]
        lappend lines "meas tran ${tag}_low_$out min v($out) from=0 to=[dict get $transient tstop]"
        lappend lines "meas tran ${tag}_high_$out max v($out) from=0 to=[dict get $transient tstop]"
    }
    lappend lines {*}[charge_commands $plan $transient [node $pin]]
    return $lines
}

# Leakage per input state
proc characterise::leakage_commands {plan} {
    variable dc_abstol
    set vdd [dict get $plan corner vdd]
    set lines {}
    set index 0
    foreach output [dict keys [dict get $plan outputs]] {
        lappend lines "alterparam gforce_[node $output]=0"
    }
    foreach state [input_states [dict get $plan inputs]] {
        lappend lines {*}[level_params $plan $state $state] reset "set abstol=$dc_abstol" op
        set terms {}
        foreach port [raised_supplies $plan] {
            lappend terms "$vdd * i(v[node $port])"
        }
        dict for {pin level} $state {
            if {$level} {lappend terms "$vdd * i(v[node $pin])"}
        }
        lappend lines "let m_leak_$index = -([join $terms { + }])" "print m_leak_$index"
        incr index
    }
    return $lines
}

proc characterise::leakage_names {plan} {
    set names {}
    set count [llength [input_states [dict get $plan inputs]]]
    for {set index 0} {$index < $count} {incr index} {
        lappend names m_leak_$index
    }
    return $names
}

# Script for ngspice source
proc characterise::write_script {path lines} {
    set channel [open $path w]
    puts $channel "*ng_script"
    foreach line $lines {puts $channel $line}
    close $channel
}

# Pre-run results from the log
proc characterise::prerun_from_log {plan path} {
    set currents [drive_currents $plan [read_measures $path [dc_names $plan] dc_end]]
    set transients [prerun_transients $plan $currents]
    set names {}
    foreach transient $transients {
        lappend names {*}[transient_names $plan $transient]
    }
    set values [read_measures $path $names prerun_end]
    return [dict create currents $currents results [prerun_results $plan $transients $values]]
}
