# Shared bench netlist helpers

# Instance line in port order
proc instance {name subckt order nets} {
    set line "X$name"
    foreach port $order {
        if {![dict exists $nets $port]} {
            error "bench: $subckt port $port has no net"
        }
        append line " [dict get $nets $port]"
    }
    return "$line $subckt"
}

proc supplies {{power vdd}} {
    return [list VGND 0 VNB 0 VPB $power VPWR $power]
}

# Chain of stages from source
proc chain {prefix subckt order output others source level inverting stages {power vdd}} {
    set lines {}
    set checks {}
    set previous $source
    for {set stage 1} {$stage <= $stages} {incr stage} {
        set node ${prefix}_$stage
        set nets [dict merge [supplies $power] $others [list A $previous $output $node]]
        lappend lines [instance $node $subckt $order $nets]
        if {$inverting} {set level [expr {!$level}]}
        lappend checks $node $level
        set previous $node
    }
    return [list $lines $checks]
}

# One view of a cell (x extracted, s schematic) in a chain from a low input
# and a second from a high one, with the expression that holds while both do
proc cell_chains {name view subckt order output others inverting stages} {
    set lines {}
    set checks {}
    foreach input {low high} source {0 vdd} {
        lappend lines "" "* $name, [expr {$view eq "x" ? "extracted" : "schematic"}], input $input"
        lassign [chain ${name}_${view}_$input $subckt $order $output $others $source \
            [expr {$input eq "high"}] $inverting $stages] more stage_checks
        lappend lines {*}$more
        lappend checks {*}$stage_checks
    }
    return [list $lines [holds $checks]]
}

# Chain pass vector
proc holds {checks {power vdd}} {
    set terms {}
    foreach {node level} $checks {
        if {$level} {
            lappend terms "(v($node) ge 0.9 * v($power))"
        } else {
            lappend terms "(v($node) le 0.1 * v($power))"
        }
    }
    return [join $terms " * "]
}

# The sweep takes 50 mV steps down to 0.5 V, where no cell is near failing,
# and 5 mV steps below. A corner's supply below a level clips it, so the sweep
# starts at that supply.
proc supply_levels {{top 1.95} {knee 0.5} {coarse 0.05} {fine 0.005} {bottom 0.02}} {
    set levels {}
    for {set step 0} {1} {incr step} {
        set level [expr {round(1000 * ($top - $step * $coarse)) / 1000.0}]
        if {$level < $knee - 1e-9} break
        lappend levels $level
    }
    for {set step 1} {1} {incr step} {
        set level [expr {round(10000 * ($knee - $step * $fine)) / 10000.0}]
        if {$level < $bottom - 1e-9} break
        lappend levels $level
    }
    return $levels
}

# Each level takes a second, a half-second ramp and then a half-second flat.
# A flat ends on a whole second, which is both a source breakpoint and a
# linearize point, so the sample there is the settled operating point,
# continued from the level above.
proc staircase {source node levels} {
    set points [list 0 {{vdd}}]
    set second 0
    foreach level $levels {
        incr second
        lappend points "[expr {$second - 1}].5" "{min(vdd, $level)}" $second "{min(vdd, $level)}"
    }
    set lines [list "$source $node 0 PWL("]
    foreach {time value} $points {
        lappend lines "+ $time $value"
    }
    lappend lines "+ )"
    return [list [join $lines \n] $second]
}

# The figure is the lowest supply above the highest level at which ok_NAME
# is 0, and a chain that holds at every level gets the lowest level. A chain
# that fails at the corner's supply has no level above it, so held_NAME is 0
# and it gets no figure.
proc lowest_lines {name expression node} {
    return [list \
        "let ok_$name = $expression" \
        "let failing_$name = vecmax((1 - ok_$name) * v($node))" \
        "let held_$name = failing_$name lt vecmax(v($node))" \
        "let lowest_$name = vecmin(v($node) + 10 * (v($node) le failing_$name))"]
}

# The reference form solves the staircase's levels afresh, each a point of a
# dc sweep of the level's index. It starts at the first level at or below the
# corner's supply, which clips the levels above it.
proc reference_source {source node index levels} {
    set points {}
    foreach level $levels {
        lappend points "[llength $points], $level"
    }
    set lines [list "V$index $index 0 0" "$source $node 0 V = min({vdd}, pwl(v($index),"]
    for {set start 0} {$start < [llength $points]} {incr start 8} {
        lappend lines "+ [join [lrange $points $start [expr {$start + 7}]] ", "],"
    }
    set last [string trimright [lindex $lines end] ,]
    return [lreplace $lines end end "$last))"]
}

# The first index is the count of levels at or above the corner's supply,
# less one. dc takes no parameters, so it reaches the sweep through a variable.
proc reference_sweep {node index levels} {
    return [list \
        "op" \
        "let supply = v($node)" \
        "compose levels values [join $levels]" \
        "let first = mean(levels ge (supply - 1e-6)) * length(levels) - 1" \
        "let first = nint(first + (first lt 0) * (0 - first))" \
        "set first = \"\$&first\"" \
        "dc V$index \$first [expr {[llength $levels] - 1}] 1"]
}

# A figure is printed only when every chain that it reads has held, so
# signoff finds no value and fails its row
proc never_lines {name} {
    return [list "if held_$name eq 0" "echo \"chain $name never held, not even at the corner's supply\"" "end"]
}

proc figure_lines {figure expression chains} {
    set held [join [lmap chain $chains {string cat held_$chain}] " * "]
    return [list "if $held" "let $figure = $expression" "print $figure" "end"]
}

# A cell's figure and its extraction against its schematic, from the chains
# NAME_x and NAME_s
proc cell_figure_lines {name} {
    return [concat [never_lines ${name}_x] [never_lines ${name}_s] \
        [figure_lines ${name}_mv "1000 * lowest_${name}_x" ${name}_x] \
        [figure_lines ${name}_vs_schematic_mv "1000 * (lowest_${name}_x - lowest_${name}_s)" \
            [list ${name}_x ${name}_s]]]
}

# The staircase, or -sweep dc for the reference that solves every level afresh
proc sweep_option {bench arguments} {
    if {[llength $arguments] == 0} {return staircase}
    if {[llength $arguments] == 2 && [lindex $arguments 0] eq "-sweep"
            && [lindex $arguments 1] in {staircase dc}} {
        return [lindex $arguments 1]
    }
    error "$bench: usage: tclsh benches/$bench.tcl ?-sweep staircase|dc?"
}

# Settings of an adjustable Schmitt trigger's selects, each tied to VGND or
# to the supply. The first is the narrowest.
proc select_settings {} {
    return {tu0_td0 {TU 0 TD 0} tu1_td0 {TU 1 TD 0} tu0_td1 {TU 0 TD 1} tu1_td1 {TU 1 TD 1}}
}

proc adjustable {cell} {
    set inputs [cell_table::inputs $cell]
    expr {"TU" in $inputs && "TD" in $inputs}
}

proc select_nets {setting {power vdd}} {
    set levels [dict get [select_settings] $setting]
    return [dict map {pin level} $levels {expr {$level ? $power : "0"}}]
}
