# Job log to Liberty figures

namespace eval characterise {
    variable select_margin 0.1
}

# The standing current at the window's end is taken off the delivered charge
# as leakage.
proc characterise::delivered_charge {transient values port number} {
    set tag [dict get $transient tag]
    set bounds [list [dict get $transient t1] [dict get $transient t2] [dict get $transient t3]]
    set length [expr {[lindex $bounds $number] - [lindex $bounds [expr {$number - 1}]]}]
    set charge [dict get $values ${tag}_q${number}_$port]
    set standing [dict get $values ${tag}_e${number}_$port]
    return [expr {-($charge - $standing * $length)}]
}

proc characterise::window_energy {plan transient values number} {
    set joules 0.0
    foreach port [raised_supplies $plan] {
        set charge [delivered_charge $transient $values [node $port] $number]
        set joules [expr {$joules + [dict get $plan corner vdd] * $charge}]
    }
    return $joules
}

# Delay, slew and internal energy
proc characterise::point_figures {plan transient values} {
    set vdd [dict get $plan corner vdd]
    set arc [lindex [dict get $plan arcs] [dict get $transient arc]]
    set side [lindex [dict get $arc sides] [dict get $transient side]]
    set tag [dict get $transient tag]
    set figures {}
    foreach edge [output_edges $arc $side [function_of $plan [dict get $arc output]]] number {1 2} {
        # A rising output draws C V^2 for its load, half kept in the load and
        # half lost in the pull-up. That is switching, not internal, energy.
        set energy [window_energy $plan $transient $values $number]
        if {$edge eq "rise"} {
            set energy [expr {$energy - [dict get $transient load] * $vdd * $vdd}]
        }
        dict set figures $edge [dict create delay [dict get $values ${tag}_d$number] \
            slew [dict get $values ${tag}_t$number] energy $energy]
    }
    return $figures
}

# Slowest side state
proc characterise::slowest_side {sides edge} {
    return [lindex [worst [dict map {side figures} $sides {dict get $figures $edge delay}]] 0]
}

proc characterise::job_results {plan path} {
    if {[is_flop $plan]} {return [flop_results $plan $path]}
    set vdd [dict get $plan corner vdd]
    set pre [prerun_from_log $plan $path]
    set transients [sweep_transients $plan $pre]
    set names [leakage_names $plan]
    foreach transient $transients {
        lappend names {*}[transient_names $plan $transient]
    }
    set values [read_measures $path $names characterise_end]

    # A tie cell has no leakage path in the models, and its supply currents
    # come out as noise of either sign near 1e-17 A. A negative figure is
    # written as no leakage.
    set leakage {}
    foreach state [input_states [dict get $plan inputs]] name [leakage_names $plan] {
        dict set leakage [when_text $state] [expr {max(0.0, [dict get $values $name])}]
    }
    set results [dict create leakage $leakage arcs {} capacitance {}]
    if {[llength $transients] == 0} {return $results}

    # Side-state figures, then slowest side
    set seen {}
    foreach transient $transients {
        if {[dict exists $transient select]} {
            set figures [select_figures $plan $transient $values]
            set key [list [dict get $transient select] [dict get $transient state]]
            dict set results capacitance {*}$key [dict filter $figures key rise fall]
            dict set results held {*}$key [dict get $figures off]
            continue
        }
        dict set seen [dict get $transient arc] [dict get $transient i] [dict get $transient j] \
            [dict get $transient side] [point_figures $plan $transient $values]
        if {[dict get $transient input]} {
            set pin [dict get [lindex [dict get $plan arcs] [dict get $transient arc]] related]
            dict set results capacitance $pin [list [dict get $transient arc] [dict get $transient side]] [dict create \
                rise [expr {[delivered_charge $transient $values in 1] / $vdd}] \
                fall [expr {-[delivered_charge $transient $values in 2] / $vdd}]]
        }
    }
    set slews [slew_index [dict get $pre results]]
    set count [llength [dict get $plan loads]]
    set arcs {}
    set arc_index 0
    foreach arc [dict get $plan arcs] {
        set tables {}
        foreach edge {rise fall} {
            foreach kind {delay slew energy} {
                set table {}
                for {set i 0} {$i < [llength $slews]} {incr i} {
                    set row {}
                    for {set j 0} {$j < $count} {incr j} {
                        set sides [dict get $seen $arc_index $i $j]
                        lappend row [dict get $sides [slowest_side $sides $edge] $edge $kind]
                    }
                    lappend table $row
                }
                dict set tables $edge $kind $table
            }
        }
        lappend arcs [dict merge $arc [dict create tables $tables]]
        incr arc_index
    }
    dict set results arcs $arcs
    dict set results slews $slews
    return $results
}

# A select pin that moves an output off its rail changes the cell's logic,
# which its Liberty function and Verilog model would then hide, so the
# characterisation stops. The limit is a tenth of the supply, as in the
# logic check of sign-off.
proc characterise::select_figures {plan transient values} {
    variable select_margin
    set vdd [dict get $plan corner vdd]
    set tag [dict get $transient tag]
    set levels [dict get $transient levels]
    set pin [dict get $transient select]
    set largest 0.0
    foreach {output function} [dict get $plan outputs] {
        set out [node $output]
        set rail [expr {[evaluate $function [dict merge $levels [list $pin 0]]] ? $vdd : 0.0}]
        set off [expr {max($rail - [dict get $values ${tag}_low_$out], [dict get $values ${tag}_high_$out] - $rail)}]
        if {$off > $select_margin * $vdd} {
            error [format "characterise: %s moves %.3g V from its rail at a %g V supply while %s switches with %s" \
                $output $off $vdd $pin [when_text $levels]]
        }
        set largest [expr {max($largest, $off)}]
    }
    return [dict create rise [expr {[delivered_charge $transient $values in 1] / $vdd}] \
        fall [expr {-[delivered_charge $transient $values in 2] / $vdd}] off $largest]
}

# Worst-case pin capacitance
proc characterise::pin_capacitance {results pin} {
    set sides [dict get $results capacitance $pin]
    set figures {}
    foreach edge {rise fall} {
        lassign [worst [dict map {side values} $sides {dict get $values $edge}]] -> value
        dict set figures $edge $value
    }
    return $figures
}
