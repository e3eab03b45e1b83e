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
# is 0. A cell that holds at every level gets the lowest level, and one that
# fails at the top gets 5 mV above it.
proc lowest_lines {name expression node} {
    return [list \
        "let ok_$name = $expression" \
        "let failing_$name = vecmax((1 - ok_$name) * v($node))" \
        "let lowest_$name = vecmin(v($node) + 10 * (v($node) le failing_$name))" \
        "let lowest_$name = lowest_$name - (lowest_$name gt 5) * (lowest_$name - vecmax(v($node)) - 0.005)"]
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
