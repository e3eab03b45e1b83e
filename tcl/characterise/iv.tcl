# Device I-V readers and figures

namespace eval iv {}

# ngspice wrdata table
proc iv::read_table {path columns rows} {
    if {[catch {open $path r} channel]} {
        error "iv: cannot read $path"
    }
    set text [read $channel]
    close $channel
    set table {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq ""} continue
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $columns} {
            error "iv: $path line $number has [llength $fields] fields, not $columns"
        }
        foreach field $fields {
            if {![string is double -strict $field]} {
                error "iv: $path line $number does not parse: $line"
            }
        }
        lappend table $fields
    }
    if {[llength $table] != $rows} {
        error "iv: $path has [llength $table] rows, and the sweep has $rows"
    }
    return $table
}

# Least subthreshold slope (mV/decade)
proc iv::least_slope {voltages currents} {
    if {[llength $voltages] != [llength $currents] || [llength $voltages] < 2} {
        error "iv: a slope needs two or more points with one current each"
    }
    set least ""
    for {set i 1} {$i < [llength $voltages]} {incr i} {
        set low [expr {abs([lindex $currents [expr {$i - 1}]])}]
        set high [expr {abs([lindex $currents $i])}]
        if {$low <= 0 || $high <= $low} continue
        set step [expr {abs([lindex $voltages $i] - [lindex $voltages [expr {$i - 1}]])}]
        set slope [expr {1000.0 * $step / (log10($high) - log10($low))}]
        if {$least eq "" || $slope < $least} {set least $slope}
    }
    if {$least eq ""} {
        error "iv: the current never grows over the sweep"
    }
    return $least
}

# Largest relative difference (%)
proc iv::largest_difference {currents references floor} {
    if {[llength $currents] != [llength $references]} {
        error "iv: [llength $currents] currents against [llength $references] references"
    }
    set largest ""
    foreach current $currents reference $references {
        if {abs($reference) <= $floor} continue
        set difference [expr {100.0 * abs($current - $reference) / abs($reference)}]
        if {$largest eq "" || $difference > $largest} {set largest $difference}
    }
    if {$largest eq ""} {
        error "iv: no reference current exceeds [format %g $floor] A"
    }
    return $largest
}

# wrdata table column
proc iv::column {table index} {
    set out {}
    foreach row $table {lappend out [lindex $row $index]}
    return $out
}
