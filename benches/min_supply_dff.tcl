# Usage: tclsh benches/min_supply_dff.tcl ?-view extracted|schematic|kit? ?-delays N? > benches/min_supply_dff.sp

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl cells.tcl]
source [file join $root benches chain.tcl]

namespace eval register {
    # The pattern, then three bits that leave the stages alternating, so that
    # every latch holds against an input of the other level
    variable bits {1 0 1 1 0 0 1 0 1}
    variable stages 4
    variable holds 10

    # Coarse levels below the corner's supply, and the fine step
    variable levels {0.5 0.4 0.3 0.2 0.1 0.05}
    variable step 0.005

    # A subthreshold delay grows about e-fold for every 35 mV less supply
    variable slope 0.035
    variable tries 4

    # Largest time step, as a share of the period. With ngspice's default of
    # a quarter period, a master latch of the extracted cell flipped on a
    # rising clock edge at 0.5 V (tt). A twentieth gives the result of a
    # two-hundredth, in fewer Newton iterations than the quarter took.
    variable steps 20

    variable power dff_vdd

    variable kit_netlist sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
}

# Each period begins with a rising clock edge, and the clock falls half a
# period later. The data change a quarter period after the edge, so they are
# set up and held for a quarter period or more. After the last bit the clock
# stays high for the holding periods and then low for as many. Each point is
# a time in periods, a time in ramps and a level, and the sources feed an
# inv_1, so they are inverted.
proc register::clock {bits holds} {
    set points [list 0 0 1]
    set count [llength $bits]
    for {set edge 1} {$edge < $count} {incr edge} {
        lappend points $edge 0 1 $edge 1 0 $edge.5 0 0 $edge.5 1 1
    }
    set last [expr {$count + $holds + 1}]
    lappend points $count 0 1 $count 1 0 $last 0 0 $last 1 1
    return $points
}

proc register::data {bits} {
    set points [list 0 0 [expr {![lindex $bits 0]}]]
    set count [llength $bits]
    lappend bits [expr {![lindex $bits end]}]
    for {set edge 1} {$edge <= $count} {incr edge} {
        lappend points $edge.25 0 [expr {![lindex $bits $edge-1]}] $edge.25 1 [expr {![lindex $bits $edge]}]
    }
    return $points
}

# End of the last period
proc register::periods {bits holds} {
    return [expr {[llength $bits] + 2 * $holds + 1}]
}

# The level that each stage must hold at the end of each period, as the end
# in periods and a list of stage and level. A stage is checked once the first
# bit has reached it.
proc register::samples {bits stages holds} {
    set samples {}
    set count [llength $bits]
    for {set end 2} {$end <= [periods $bits $holds]} {incr end} {
        set edges [expr {min($end - 1, $count)}]
        set levels {}
        for {set stage 1} {$stage <= min($edges, $stages)} {incr stage} {
            lappend levels $stage [lindex $bits [expr {$edges - $stage}]]
        }
        lappend samples $end $levels
    }
    return $samples
}

# A source's points as three vectors, which the control section scales to a
# period, a ramp and a level
proc register::vectors {name points} {
    set times {}
    set ramps {}
    set levels {}
    foreach {time ramp level} $points {
        lappend times $time 0
        lappend ramps $ramp 0
        lappend levels 0 $level
    }
    return [list "compose ${name}_times values [join $times]" \
        "compose ${name}_ramps values [join $ramps]" \
        "compose ${name}_levels values [join $levels]"]
}

# The inv_1 whose delay sets the period, and the register with its data and
# clock each through an inv_1
proc register::netlist {subckt order inverter inverter_order} {
    variable power
    variable stages
    set lines [list "Vdff $power 0 {vdd}" "Vdff_edge dff_edge 0 PWL(0 0 1 0)" \
        "Vdff_clock dff_clock 0 PWL(0 0 1 0)" "Vdff_data dff_data 0 PWL(0 0 1 0)"]

    lappend lines "" "* Two inv_1 shape the edge for a third, which drives a fourth"
    set previous dff_edge
    for {set stage 1} {$stage <= 4} {incr stage} {
        lappend lines [instance dff_ref_$stage $inverter $inverter_order \
            [dict merge [supplies $power] [list A $previous Y dff_ref_$stage]]]
        set previous dff_ref_$stage
    }

    lappend lines "" "* Shift register"
    foreach {source node} {dff_clock dff_clk dff_data dff_0} {
        lappend lines [instance ${node}_driver $inverter $inverter_order \
            [dict merge [supplies $power] [list A $source Y $node]]]
    }
    for {set stage 1} {$stage <= $stages} {incr stage} {
        set nets [dict merge [supplies $power] [list D dff_[expr {$stage - 1}] CLK dff_clk Q dff_$stage]]
        lappend lines [instance dff_$stage $subckt $order $nets]
    }
    return $lines
}

# dff_ok after a run, from its linearized plot, whose step is a quarter period
proc register::checks {} {
    variable bits
    variable stages
    variable holds
    set lines [list "let dff_ok = 1"]
    foreach {end levels} [samples $bits $stages $holds] {
        set terms {}
        foreach {stage level} $levels {
            set node "v(dff_$stage)\[[expr {4 * $end}]\]"
            lappend terms [expr {$level ? "($node ge 0.9 * dff_level)" : "($node le 0.1 * dff_level)"}]
        }
        lappend lines "let dff_ok = dff_ok * [join $terms " * "]"
    }
    return $lines
}

# The search's state, in the constant plot so that every run sees it. high
# is the lowest level that held with none failing above it, and low the
# highest level that failed (0 for none yet).
#
# The edge has no point at the window's end (40 delays) and holds its level
# there. The end reaches tran as a string of six digits, and a point a few
# hundred attoseconds before it stalled ngspice with "Timestep too small"
# (the kit's register at ff_n40C_1v95, 1.95 V).
proc register::state {} {
    variable levels
    variable bits
    variable holds
    set lines [list "setplot const" "compose dff_levels values [join $levels]" \
        {*}[vectors dff_edge {0 0 0  1 0 0  1 0.1 1  20 0 1  20 0.1 0}] \
        {*}[vectors dff_clock [clock $bits $holds]] \
        {*}[vectors dff_data [data $bits]]]
    foreach name {index level delay guess measured measured_delay period largest factor try still half low_edge high_edge found ok} {
        lappend lines "let dff_$name = 0"
    }
    lappend lines "let dff_top = dff_supply" "let dff_index = -1" "let dff_high = 0" "let dff_low = 0" \
        "let dff_guess = 1e-9 + 1e-6 * (dff_top lt 1)"
    foreach name {rise fall rise_slew fall_slew} {
        lappend lines "let dff_top_$name = 0"
    }
    return $lines
}

# Next level: the corner's supply, then each coarse level below it until one
# fails, then the middle of the interval between the lowest that held and the
# highest that failed, on the fine step. dff_level stays 0 when none is left.
proc register::next {} {
    variable step
    return [list "let dff_level = 0" \
        "if dff_low eq 0" \
        "if dff_index lt 0" \
        "let dff_level = dff_top" "let dff_index = 0" \
        "else" \
        "while dff_index lt length(dff_levels)" \
        "if dff_levels\[dff_index\] lt dff_top - 1e-6" "let dff_level = dff_levels\[dff_index\]" "end" \
        "let dff_index = dff_index + 1" \
        "if dff_level gt 0" "break" "end" \
        "end" \
        "end" \
        "else" \
        "if (dff_high gt 0) and (dff_high - dff_low gt [expr {1.5 * $step}])" \
        "let dff_level = $step * nint((dff_high + dff_low) / [expr {2 * $step}])" \
        "end" \
        "end"]
}

# The inverter's delay at dff_level, estimated from the last level measured.
# A try in which an edge does not pass 20% to 80% of the swing inside its
# half of the window runs again with a window ten times as long, and one whose
# delay is far from its estimate runs again from that delay. The edges are
# looked for before they are measured, so that no measure fails. dff_delay
# stays 0 when no try finds them.
proc register::delay {} {
    variable slope
    variable tries
    return [list \
        "if dff_measured gt 0" \
        "let dff_factor = exp((dff_measured - dff_level) / $slope)" \
        "if dff_factor gt 1000" "let dff_factor = 1000" "end" \
        "if dff_factor lt 1 / 1000" "let dff_factor = 1 / 1000" "end" \
        "let dff_guess = dff_measured_delay * dff_factor" \
        "end" \
        "alter vdff dc = \$&dff_level" \
        "let dff_still = dff_clock_levels\[1\] * dff_level" \
        "alter @vdff_clock\[pwl\] = \[ 0 \$&dff_still 1 \$&dff_still \]" \
        "let dff_still = dff_data_levels\[1\] * dff_level" \
        "alter @vdff_data\[pwl\] = \[ 0 \$&dff_still 1 \$&dff_still \]" \
        "let dff_half = dff_level / 2" "let dff_low_edge = 0.2 * dff_level" "let dff_high_edge = 0.8 * dff_level" \
        "set dff_half = \"\$&dff_half\"" "set dff_low_edge = \"\$&dff_low_edge\"" "set dff_high_edge = \"\$&dff_high_edge\"" \
        "let dff_delay = 0" \
        "let dff_try = 0" \
        "while dff_try lt $tries" \
        "let dff_try = dff_try + 1" \
        "let dff_points = (dff_edge_times + dff_edge_ramps) * dff_guess + dff_edge_levels * dff_level" \
        "alter @vdff_edge\[pwl\] = dff_points" \
        "let dff_middle = 20 * dff_guess" "let dff_end = 39.5 * dff_guess" "let dff_stop = 40 * dff_guess" \
        "set dff_middle = \"\$&dff_middle\"" "set dff_end = \"\$&dff_end\"" \
        "let dff_largest = dff_guess / 5" \
        "set dff_step = \"\$&dff_guess\"" "set dff_stop = \"\$&dff_stop\"" "set dff_largest = \"\$&dff_largest\"" \
        "tran \$dff_step \$dff_stop 0 \$dff_largest" \
        "meas tran dff_middle_2 find v(dff_ref_2) at=\$dff_middle > /dev/null" \
        "meas tran dff_middle_3 find v(dff_ref_3) at=\$dff_middle > /dev/null" \
        "meas tran dff_end_2 find v(dff_ref_2) at=\$dff_end > /dev/null" \
        "meas tran dff_end_3 find v(dff_ref_3) at=\$dff_end > /dev/null" \
        "let dff_found = (v(dff_ref_2)\[0\] lt dff_low_edge) and (dff_middle_2 gt dff_high_edge) and (dff_end_2 lt dff_low_edge)" \
        "let dff_found = dff_found and (v(dff_ref_3)\[0\] gt dff_high_edge) and (dff_middle_3 lt dff_low_edge) and (dff_end_3 gt dff_high_edge)" \
        "if dff_found" \
        "meas tran dff_rise trig v(dff_ref_2) val=\$dff_half fall=1 targ v(dff_ref_3) val=\$dff_half rise=1 > /dev/null" \
        "meas tran dff_fall trig v(dff_ref_2) val=\$dff_half rise=1 targ v(dff_ref_3) val=\$dff_half fall=1 > /dev/null" \
        "let dff_delay = (dff_rise + dff_fall) / 2" \
        "if (dff_delay lt 3 * dff_guess) and (dff_delay gt dff_guess / 10)" "break" "end" \
        "let dff_guess = dff_delay" \
        "else" \
        "let dff_guess = 10 * dff_guess" \
        "end" \
        "let dff_delay = 0" \
        "end"]
}

# At the corner's supply, the delays and the slews of the edges that caused
# them, for a comparison with the Liberty tables
proc register::top_delays {} {
    return [list \
        "if (dff_level eq dff_top) and (dff_delay gt 0)" \
        "meas tran dff_rise_slew trig v(dff_ref_2) val=\$dff_high_edge fall=1 targ v(dff_ref_2) val=\$dff_low_edge fall=1 > /dev/null" \
        "meas tran dff_fall_slew trig v(dff_ref_2) val=\$dff_low_edge rise=1 targ v(dff_ref_2) val=\$dff_high_edge rise=1 > /dev/null" \
        "let dff_top_rise = dff_rise" "let dff_top_fall = dff_fall" \
        "let dff_top_rise_slew = dff_rise_slew" "let dff_top_fall_slew = dff_fall_slew" \
        "end"]
}

# One run of the register at dff_level, clocked at dff_delays delays
proc register::run {} {
    variable bits
    variable holds
    variable steps
    set periods [periods $bits $holds]
    set lines [list \
        "let dff_measured = dff_level" "let dff_measured_delay = dff_delay" \
        "let dff_period = dff_delays * dff_delay" \
        "alter @vdff_edge\[pwl\] = \[ 0 0 1 0 \]" \
        "let dff_points = dff_clock_times * dff_period + dff_clock_ramps * dff_delay + dff_clock_levels * dff_level" \
        "alter @vdff_clock\[pwl\] = dff_points" \
        "let dff_points = dff_data_times * dff_period + dff_data_ramps * dff_delay + dff_data_levels * dff_level" \
        "alter @vdff_data\[pwl\] = dff_points" \
        "let dff_step = dff_period / 4" "let dff_stop = [expr {$periods + 0.25}] * dff_period" \
        "let dff_largest = dff_period / $steps" \
        "set dff_step = \"\$&dff_step\"" "set dff_stop = \"\$&dff_stop\"" "set dff_largest = \"\$&dff_largest\"" \
        "tran \$dff_step \$dff_stop 0 \$dff_largest" \
        "linearize"]
    return [concat $lines [checks]]
}

# The whole search, which leaves held_NAME and lowest_NAME for the figure lines
proc register::search {name label} {
    set lines [concat [state] [list "while 1"] [next] [list "if dff_level eq 0" "break" "end"] \
        [delay] [top_delays] [list "let dff_ok = 0" "if dff_delay gt 0"] [run] [list "end"] \
        [list "if dff_ok" "let dff_high = dff_level" "echo \"$label holds at \$&dff_level V, inv_1 delay \$&dff_delay s\"" \
            "else" "let dff_low = dff_level" "echo \"$label fails at \$&dff_level V, inv_1 delay \$&dff_delay s\"" "end" "end"] \
        [list "let held_$name = dff_high gt 0" "let lowest_$name = dff_high"]]
    return $lines
}

# Delay figures at the corner's supply, in ps
proc register::delay_lines {name} {
    set lines [list "if dff_top_rise * dff_top_fall gt 0"]
    foreach {figure vector} {inv_rise_ps rise inv_fall_ps fall inv_rise_slew_ps rise_slew inv_fall_slew_ps fall_slew} {
        lappend lines "let ${name}_$figure = 1e12 * dff_top_$vector" "print ${name}_$figure"
    }
    return [lappend lines "end"]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set view extracted
    set delays 100
    set usage "min_supply_dff: usage: tclsh benches/min_supply_dff.tcl ?-view extracted|schematic|kit? ?-delays N?"
    if {[llength $argv] % 2} {error $usage}
    foreach {option value} $argv {
        switch -- $option {
            -view {
                if {$value ni {extracted schematic kit}} {error $usage}
                set view $value
            }
            -delays {
                if {![string is integer -strict $value] || $value < 1} {
                    error "min_supply_dff: -delays '$value' is not a whole number of inverter delays"
                }
                set delays $value
            }
            default {error $usage}
        }
    }
    set command [join [concat tclsh benches/min_supply_dff.tcl $argv] " "]

    # The kit's flip-flop and inverter have our cells' ports in the same order
    set cell [lindex [cell_table::names flop] 0]
    set order [cell_table::ports $cell]
    set inverter twindle__inv_1
    set inverter_order [cell_table::ports $inverter]
    set name [cell_table::short $cell]
    switch -- $view {
        extracted {
            set subckt $cell
            set tag x
        }
        schematic {
            set subckt ${cell}_sch
        }
        kit {
            set subckt [cell_table::kit $cell]
            set inverter [cell_table::kit $inverter]
            set name [regsub {^sky130_fd_sc_hd__} $subckt {}]
            set tag k
        }
    }

    puts "* min_supply_dff, $view: generated by $command; do not edit"
    puts "* Lowest supply at which $name shifts and holds"
    puts "*"
    puts "* Four $name form a shift register, with data and clock each through an"
    puts "* inv_1. At each supply tried, an inv_1 that drives one inv_1 is timed first"
    puts "* (mean of rise and fall delay), and the clock period is $delays of those"
    puts "* delays. The register shifts in [join $register::bits ", "], and every Q must be"
    puts "* within 10% of its rail at the end of each period, and then at the end of"
    puts "* each of $register::holds periods with the clock stopped high and $register::holds with it stopped low."
    puts "*"
    puts "* The supplies tried are the corner's, then [join $register::levels " "] V until one"
    puts "* fails, and then halves of the last interval down to [expr {round(1000 * $register::step)}] mV. The figure is"
    puts "* the lowest that held, and none above it failed. A register that fails at"
    puts "* the corner's supply gets no figure, and a line names it instead."
    if {$view eq "schematic"} {
        puts "*"
        puts "* The runner passes the extracted figure as ${name}_mv, and the comparison"
        puts "* is printed only when both figures were found."
    }
    if {$view eq "kit"} {
        puts "*"
        puts "* The kit's $name and inv_1 come from the kit's own netlist, which has no"
        puts "* wiring parasitics. No row reads this deck. It is run for the comparison"
        puts "* with dff_1 by benches/study/min_supply_dff.tcl."
    }
    puts ""
    if {$view eq "schematic"} {
        puts ".include \"\$ROOT/build/bench/${cell}_sch.spice\""
        puts ".param ${name}_mv = -1"
        puts ".csparam dff_extracted_mv = {${name}_mv}"
    }
    if {$view eq "kit"} {
        puts ".include \"\$PDK_ROOT/$register::kit_netlist\""
    }
    puts ".param clock_delays = $delays"
    puts ".csparam dff_delays = {clock_delays}"
    puts ".csparam dff_supply = {vdd}"
    puts ""
    puts [join [register::netlist $subckt $order $inverter $inverter_order] \n]
    puts ""
    puts ".control"
    if {$view eq "schematic"} {
        puts [join [register::search ${name}_s "$name schematic"] \n]
        puts [join [never_lines ${name}_s] \n]
        puts [join [figure_lines ${name}_sch_mv "1000 * lowest_${name}_s" ${name}_s] \n]
        puts "let held_${name}_x = dff_extracted_mv ge 0"
        puts [join [figure_lines ${name}_vs_schematic_mv "dff_extracted_mv - 1000 * lowest_${name}_s" \
            [list ${name}_x ${name}_s]] \n]
    } else {
        puts [join [register::search ${name}_$tag "$name $view"] \n]
        puts [join [never_lines ${name}_$tag] \n]
        puts [join [figure_lines ${name}_mv "1000 * lowest_${name}_$tag" ${name}_$tag] \n]
        puts [join [register::delay_lines $name] \n]
    }
    puts ".endc"
    puts ""
    puts ".end"
}
