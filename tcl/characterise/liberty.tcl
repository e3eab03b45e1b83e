# Liberty writer and reader

namespace eval characterise {
    variable command "tclsh tcl/characterise/run.tcl"
}

# Liberty numbers, kit units
proc characterise::number {value} {
    set text [format %.5g $value]
    if {$text eq "-0"} {set text 0}
    return $text
}

proc characterise::quoted_list {values scale} {
    return "\"[join [lmap value $values {number [expr {$value * $scale}]}] {, }]\""
}

proc characterise::table_lines {indent kind template slews loads rows scale {load_scale 1e12}} {
    set pad [string repeat " " $indent]
    set lines [list "$pad$kind ($template) \{"]
    lappend lines "$pad    index_1 ([quoted_list $slews 1e9]);"
    if {[llength $loads] > 0} {
        lappend lines "$pad    index_2 ([quoted_list $loads $load_scale]);"
    }
    set rendered [lmap row $rows {quoted_list $row $scale}]
    lappend lines "$pad    values ([join $rendered ", \\\n$pad            "]);"
    lappend lines "$pad\}"
    return $lines
}

proc characterise::pg_pin_lines {supplies} {
    set lines {}
    dict for {port facts} $supplies {
        lappend lines "        pg_pin ($port) \{"
        lappend lines "            pg_type : [dict get $facts type];"
        if {[dict get $facts type] in {nwell pwell}} {
            lappend lines "            physical_connection : device_layer;"
        } elseif {[dict get $facts bias] ne "" && [dict exists $supplies [dict get $facts bias]]} {
            lappend lines "            related_bias_pin : [dict get $facts bias];"
        }
        lappend lines "            voltage_name : $port;"
        lappend lines "        \}"
    }
    return $lines
}

# cell_leakage_power is the leakiest state's, not an average.
proc characterise::largest_leakage {leakage} {
    return [lindex [worst $leakage] 1]
}

# One cell group
proc characterise::cell_lines {name entry} {
    set lines [list "    cell ($name) \{" "        area : [number [dict get $entry area]];"]
    set kind [dict get $entry kind]
    if {$kind ne "physical"} {
        set results [dict get $entry results]
        set leakage [dict get $results leakage]
        lappend lines "        cell_leakage_power : [number [expr {[largest_leakage $leakage] * 1e9}]];"
        if {$kind in {logic flop}} {
            dict for {when watts} $leakage {
                lappend lines "        leakage_power () \{" "            when : \"$when\";" \
                    "            value : [number [expr {$watts * 1e9}]];" "        \}"
            }
        }
    }
    if {$kind eq "flop"} {
        set plan [dict get $entry plan]
        lappend lines "        ff (IQ, IQN) \{" "            clocked_on : \"[dict get $plan clock]\";" \
            "            next_state : \"[dict get $plan data]\";" "        \}"
    }
    lappend lines {*}[pg_pin_lines [dict get $entry supplies]]
    if {$kind eq "physical"} {
        lappend lines "    \}"
        return $lines
    }

    set plan [dict get $entry plan]
    set power [supply_port $plan primary_power]
    set ground [supply_port $plan primary_ground]
    set related [list "related_power_pin : $power;" "related_ground_pin : $ground;"]
    set slews {}
    if {$kind in {logic flop}} {set slews [dict get $results slews]}
    set loads [lmap load [dict get $plan loads] {expr {$load * 1e-15}}]

    # Input pins
    foreach pin [dict get $plan inputs] {
        set capacitance [pin_capacitance $results $pin]
        set rise [dict get $capacitance rise]
        set fall [dict get $capacitance fall]
        lappend lines "        pin ($pin) \{" "            direction : input;"
        if {$kind eq "flop" && $pin eq [dict get $plan clock]} {
            lappend lines "            clock : true;"
            foreach level {high low} edge {rise fall} {
                set width [dict get $results constraints pulse $edge value]
                lappend lines "            min_pulse_width_$level : [number [expr {$width * 1e9}]];"
            }
        }
        lappend lines "            capacitance : [number [expr {($rise + $fall) / 2 * 1e12}]];"
        lappend lines "            rise_capacitance : [number [expr {$rise * 1e12}]];"
        lappend lines "            fall_capacitance : [number [expr {$fall * 1e12}]];"
        lappend lines "            max_transition : [number [expr {[lindex $slews end] * 1e9}]];"
        foreach line $related {lappend lines "            $line"}
        if {$kind eq "flop"} {
            lappend lines {*}[constraint_lines $plan $results $pin]
            lappend lines "            internal_power () \{"
            foreach edge {rise fall} {
                lappend lines {*}[table_lines 16 ${edge}_power energy_[llength $slews] $slews {} \
                    [list [dict get $results pin_power $pin $edge]] 1e12]
            }
            lappend lines "            \}"
        }
        lappend lines "        \}"
    }

    # Output pins and arcs
    foreach {pin function} [dict get $plan outputs] {
        lappend lines "        pin ($pin) \{" "            direction : output;" "            function : \"$function\";"
        foreach line $related {lappend lines "            $line"}
        if {$kind in {logic flop}} {
            lappend lines "            max_capacitance : [number [expr {[lindex $loads end] * 1e12}]];"
            lappend lines "            max_transition : [number [expr {[lindex $slews end] * 1e9}]];"
        }
        foreach arc [dict get $results arcs] {
            if {[dict get $arc output] ne $pin} continue
            set tables [dict get $arc tables]
            set type [expr {[dict exists $arc type] ? [dict get $arc type] : "combinational"}]
            lappend lines "            timing () \{" "                related_pin : \"[dict get $arc related]\";"
            lappend lines "                timing_sense : [dict get $arc sense];" "                timing_type : $type;"
            foreach edge {rise fall} {
                lappend lines {*}[table_lines 16 cell_$edge delay_7x7 $slews $loads [dict get $tables $edge delay] 1e9]
                lappend lines {*}[table_lines 16 ${edge}_transition delay_7x7 $slews $loads [dict get $tables $edge slew] 1e9]
            }
            lappend lines "            \}"
            lappend lines "            internal_power () \{" "                related_pin : \"[dict get $arc related]\";"
            foreach edge {rise fall} {
                lappend lines {*}[table_lines 16 ${edge}_power energy_7x7 $slews $loads [dict get $tables $edge energy] 1e12]
            }
            lappend lines "            \}"
        }
        lappend lines "        \}"
    }
    lappend lines "    \}"
    return $lines
}

# Setup and hold of the data pin, least pulse widths of the clock
proc characterise::constraint_lines {plan results pin} {
    variable constraint_entries
    set constraints [dict get $results constraints]
    set slews [dict get $results slews]
    set clock [dict get $plan clock]
    set lines {}
    if {$pin eq $clock} {
        variable pulse_entry
        lappend lines "            timing () \{" "                related_pin : \"$clock\";" \
            "                timing_type : min_pulse_width;"
        foreach edge {rise fall} {
            lappend lines {*}[table_lines 16 ${edge}_constraint pulse_1 [list [lindex $slews $pulse_entry]] {} \
                [list [list [dict get $constraints pulse $edge value]]] 1e9]
        }
        lappend lines "            \}"
        return $lines
    }
    set index [lmap entry $constraint_entries {lindex $slews $entry}]
    set template [constraint_template]
    foreach kind {setup hold} {
        lappend lines "            timing () \{" "                related_pin : \"$clock\";" \
            "                timing_type : ${kind}_rising;"
        foreach edge {rise fall} {
            set rows [lmap i $constraint_entries {
                lmap j $constraint_entries {dict get $constraints $kind $edge $i $j value}
            }]
            lappend lines {*}[table_lines 16 ${edge}_constraint $template $index $index $rows 1e9 1e9]
        }
        lappend lines "            \}"
    }
    return $lines
}

proc characterise::constraint_template {} {
    variable constraint_entries
    set count [llength $constraint_entries]
    return constraint_${count}x$count
}

# Library name of a corner
proc characterise::library_name {corner} {
    return twindle__[dict get $corner name]
}

# Library text of one corner
proc characterise::liberty_text {corner entries} {
    variable command
    set name [dict get $corner name]
    set vdd [dict get $corner vdd]
    set lines [list "/* Generated by $command from the extracted netlists; do not edit */"]
    lappend lines "library ([library_name $corner]) \{"
    lappend lines "    technology (cmos);" "    delay_model : table_lookup;"
    lappend lines "    time_unit : \"1ns\";" "    voltage_unit : \"1V\";" "    leakage_power_unit : \"1nW\";"
    lappend lines "    current_unit : \"1mA\";" "    pulling_resistance_unit : \"1kohm\";"
    lappend lines "    capacitive_load_unit (1, pf);"
    lappend lines "    nom_process : 1;" "    nom_temperature : [number [dict get $corner temp]];" "    nom_voltage : [number $vdd];"
    lappend lines "    operating_conditions ($name) \{" "        process : 1;" \
        "        temperature : [number [dict get $corner temp]];" "        voltage : [number $vdd];" "    \}"
    lappend lines "    default_operating_conditions : $name;"
    foreach edge {rise fall} {
        lappend lines "    input_threshold_pct_$edge : 50;" "    output_threshold_pct_$edge : 50;"
        lappend lines "    slew_lower_threshold_pct_$edge : 20;" "    slew_upper_threshold_pct_$edge : 80;"
    }
    lappend lines "    slew_derate_from_library : 1;"
    lappend lines "    default_cell_leakage_power : 0;" "    default_fanout_load : 1;"
    lappend lines "    default_inout_pin_cap : 0;" "    default_input_pin_cap : 0;" "    default_output_pin_cap : 0;"
    lappend lines "    voltage_map (VPWR, [number $vdd]);" "    voltage_map (VGND, 0);"
    lappend lines "    voltage_map (VPB, [number $vdd]);" "    voltage_map (VNB, 0);"
    lappend lines "    lu_table_template (delay_7x7) \{" "        variable_1 : input_net_transition;" \
        "        variable_2 : total_output_net_capacitance;" \
        "        index_1 (\"1, 2, 3, 4, 5, 6, 7\");" "        index_2 (\"1, 2, 3, 4, 5, 6, 7\");" "    \}"
    lappend lines "    power_lut_template (energy_7x7) \{" "        variable_1 : input_transition_time;" \
        "        variable_2 : total_output_net_capacitance;" \
        "        index_1 (\"1, 2, 3, 4, 5, 6, 7\");" "        index_2 (\"1, 2, 3, 4, 5, 6, 7\");" "    \}"
    set flops [lmap {cell entry} $entries {
        if {[dict get $entry kind] ne "flop"} continue
        set cell
    }]
    if {[llength $flops] > 0} {
        variable constraint_entries
        set numbers {}
        for {set at 1} {$at <= [llength $constraint_entries]} {incr at} {lappend numbers $at}
        set numbers [join $numbers {, }]
        lappend lines "    lu_table_template ([constraint_template]) \{" "        variable_1 : related_pin_transition;" \
            "        variable_2 : constrained_pin_transition;" \
            "        index_1 (\"$numbers\");" "        index_2 (\"$numbers\");" "    \}"
        lappend lines "    lu_table_template (pulse_1) \{" "        variable_1 : related_pin_transition;" \
            "        index_1 (\"1\");" "    \}"
        variable points
        set numbers {}
        for {set at 1} {$at <= $points} {incr at} {lappend numbers $at}
        lappend lines "    power_lut_template (energy_$points) \{" "        variable_1 : input_transition_time;" \
            "        index_1 (\"[join $numbers {, }]\");" "    \}"
    }
    foreach {cell entry} $entries {
        lappend lines {*}[cell_lines $cell $entry]
    }
    lappend lines "\}"
    return [join $lines \n]\n
}

# Liberty tokens
proc characterise::liberty_tokens {text} {
    set text [regsub -all {/\*.*?\*/} $text " "]
    set text [regsub -all {\\\n} $text " "]
    set tokens {}
    set at 0
    set length [string length $text]
    while {$at < $length} {
        set char [string index $text $at]
        if {[string is space $char]} {
            incr at
        } elseif {$char eq "\""} {
            set end [string first "\"" $text [expr {$at + 1}]]
            if {$end < 0} {error "characterise: a string is not closed"}
            lappend tokens [list string [string range $text [expr {$at + 1}] [expr {$end - 1}]]]
            set at [expr {$end + 1}]
        } elseif {[string first $char "{}():;,"] >= 0} {
            lappend tokens [list punct $char]
            incr at
        } else {
            regexp -start $at {[^\s"{}():;,]+} $text word
            lappend tokens [list word $word]
            incr at [string length $word]
        }
    }
    return $tokens
}

# Liberty as nested groups
proc characterise::read_liberty {path} {
    if {[catch {open $path r} channel]} {
        error "characterise: cannot read $path"
    }
    set text [read $channel]
    close $channel
    set tokens [liberty_tokens $text]
    set at 0
    set group [liberty_statement $tokens at]
    if {[dict get $group kind] ne "library" || $at != [llength $tokens]} {
        error "characterise: $path is not one library group"
    }
    return $group
}

proc characterise::liberty_take {tokens atName {want {}}} {
    upvar $atName at
    if {$at >= [llength $tokens]} {error "characterise: the Liberty text ends early"}
    lassign [lindex $tokens $at] type value
    if {$want ne "" && !($type eq "punct" && $value eq $want)} {
        error "characterise: '$want' expected in Liberty, '$value' found"
    }
    incr at
    return [list $type $value]
}

proc characterise::liberty_is {tokens at char} {
    return [expr {[lindex $tokens $at 0] eq "punct" && [lindex $tokens $at 1] eq $char}]
}

proc characterise::liberty_statement {tokens atName} {
    upvar $atName at
    lassign [liberty_take $tokens at] type name
    if {$type ne "word"} {error "characterise: a Liberty statement starts with '$name'"}
    lassign [liberty_take $tokens at] type mark
    if {$mark eq ":"} {
        lassign [liberty_take $tokens at] type value
        if {$type eq "punct"} {error "characterise: $name has no value"}
        if {[liberty_is $tokens $at ";"]} {incr at}
        return [dict create attribute $name value $value]
    }
    if {$mark ne "("} {error "characterise: '(' or ':' expected after $name, '$mark' found"}
    set arguments {}
    while {![liberty_is $tokens $at ")"]} {
        lassign [liberty_take $tokens at] type value
        if {$type eq "punct" && $value ne ","} {error "characterise: '$value' inside the arguments of $name"}
        if {$type ne "punct"} {lappend arguments $value}
    }
    incr at
    if {[liberty_is $tokens $at "\{"]} {
        incr at
        set group [dict create kind $name names $arguments attributes {} groups {}]
        while {![liberty_is $tokens $at "\}"]} {
            set child [liberty_statement $tokens at]
            if {[dict exists $child kind]} {
                dict lappend group groups $child
            } else {
                dict lappend group attributes [dict get $child attribute] [dict get $child value]
            }
        }
        incr at
        return $group
    }
    if {[liberty_is $tokens $at ";"]} {incr at}
    return [dict create attribute $name value $arguments]
}

proc characterise::liberty_groups {group kind} {
    return [lmap child [dict get $group groups] {
        if {[dict get $child kind] ne $kind} continue
        set child
    }]
}

proc characterise::liberty_attribute {group name} {
    foreach {key value} [dict get $group attributes] {
        if {$key eq $name} {return $value}
    }
    error "characterise: [dict get $group kind] [dict get $group names] has no $name"
}

# Numbers of a complex attribute
proc characterise::liberty_numbers {group name} {
    set numbers {}
    foreach argument [liberty_attribute $group $name] {
        foreach word [split $argument ,] {
            set word [string trim $word]
            if {![string is double -strict $word]} {
                error "characterise: $name of [dict get $group kind] holds '$word'"
            }
            lappend numbers $word
        }
    }
    return $numbers
}
