# Characteriser cell facts

source [file join [file dirname [file normalize [info script]]] .. cells.tcl]

namespace eval characterise {
    # Loads in fF by drive strength. A drive-1 cell's run from almost nothing
    # to about 30 inv_1 inputs.
    variable drive_1_loads {0.5 1.08 2.32 5 10.8 23.2 50}
    variable loads [dict create 1 $drive_1_loads]

    # Characteriser kinds
    variable kinds {logic logic schmitt logic flop flop tie tie tap physical fill physical}

    # Kit supply types
    variable supplies {
        VPWR {type primary_power  level 1 bias VPB}
        VGND {type primary_ground level 0 bias VNB}
        VPB  {type nwell          level 1 bias {}}
        VNB  {type pwell          level 0 bias {}}
    }
}

# Characteriser row of a cell
proc characterise::cell {name} {
    variable loads
    variable kinds
    if {$name ni [cell_table::names]} {
        error "characterise: $name has no row in the cell table"
    }
    set kind [cell_table::kind $name]
    if {![dict exists $kinds $kind]} {
        error "characterise: $name is of kind $kind, which the characteriser does not handle"
    }
    set row [dict create kind [dict get $kinds $kind] ports [cell_table::ports $name] \
        inputs [cell_table::inputs $name] outputs [cell_table::outputs $name]]
    if {[dict get $row kind] in {logic flop}} {
        if {![regexp {_(\d+)$} $name -> drive] || ![dict exists $loads $drive]} {
            error "characterise: $name has no load set for its drive strength"
        }
        dict set row loads [dict get $loads $drive]
    }
    if {[dict get $row kind] eq "flop"} {
        set row [dict merge $row [flop_pins $name [dict get $row inputs] [dict get $row outputs]]]
    }
    return $row
}

# A flip-flop takes D on the rising edge of CLK and shows it on one output
# whose function is the stored state IQ.
proc characterise::flop_pins {name inputs outputs} {
    if {"CLK" ni $inputs || [llength $inputs] != 2} {
        error "characterise: $name is a flip-flop, which needs CLK and one data input (it has $inputs)"
    }
    if {[dict size $outputs] != 1 || [lindex $outputs 1] ne "IQ"} {
        error "characterise: $name is a flip-flop, which needs one output of function IQ (it has $outputs)"
    }
    return [dict create clock CLK data [lsearch -inline -not -exact $inputs CLK] output [lindex $outputs 0]]
}

proc characterise::cell_kind {name} {
    return [dict get [cell $name] kind]
}

# Netlist supplies
proc characterise::split_ports {name ports} {
    variable supplies
    set row [cell $name]
    set pins [concat [dict get $row inputs] [dict keys [dict get $row outputs]]]
    foreach pin $pins {
        if {$pin ni $ports} {
            error "characterise: $name: pin $pin of the cell table is not a port of the netlist ($ports)"
        }
    }
    set power {}
    foreach port $ports {
        if {$port in $pins} continue
        if {![dict exists $supplies $port]} {
            error "characterise: $name: port $port is neither a pin of the cell table nor a supply"
        }
        lappend power $port
    }
    return $power
}

proc characterise::evaluate {function levels} {
    return [cell_table::evaluate $function $levels]
}

# Input states in binary order
proc characterise::input_states {inputs} {
    set states {}
    set count [llength $inputs]
    for {set code 0} {$code < (1 << $count)} {incr code} {
        set state {}
        for {set bit 0} {$bit < $count} {incr bit} {
            dict set state [lindex $inputs $bit] [expr {($code >> ($count - 1 - $bit)) & 1}]
        }
        lappend states $state
    }
    return $states
}

# Liberty when (!A&B)
proc characterise::when_text {state} {
    set terms {}
    dict for {pin level} $state {
        lappend terms [expr {$level ? $pin : "!$pin"}]
    }
    return [join $terms &]
}

# Timing arcs and their senses
proc characterise::arcs {name} {
    set row [cell $name]
    if {[dict get $row kind] eq "flop"} {return {}}
    return [arcs_of [dict get $row inputs] [dict get $row outputs]]
}

# Select inputs (TU, TD) move no output's logic value, so they get no arc of
# their own, but every arc takes them as side inputs.
proc characterise::select_inputs {inputs outputs} {
    set related [lmap arc [arcs_of $inputs $outputs] {dict get $arc related}]
    return [lmap input $inputs {expr {$input in $related ? [continue] : $input}}]
}

proc characterise::arcs_of {inputs outputs} {
    set arcs {}
    foreach {output function} $outputs {
        foreach related $inputs {
            set others [lsearch -all -inline -exact -not $inputs $related]
            set sides {}
            set senses {}
            foreach side [input_states $others] {
                set low [evaluate $function [dict merge $side [list $related 0]]]
                set high [evaluate $function [dict merge $side [list $related 1]]]
                if {$low == $high} continue
                lappend sides $side
                lappend senses [expr {$high ? "positive_unate" : "negative_unate"}]
            }
            if {[llength $sides] == 0} continue
            set sense [lindex $senses 0]
            if {[llength [lsort -unique $senses]] > 1} {set sense non_unate}
            lappend arcs [dict create output $output related $related sides $sides sense $sense]
        }
    }
    return $arcs
}
