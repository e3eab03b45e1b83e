# Shared package helpers

namespace eval twindle {
    variable kit sky130A
}

# Every size is held in integer nanometres, so that the 5 nm grid and the
# rule comparisons are exact.
proc twindle::nm {value name} {
    if {![string is double -strict $value]} {
        error "twindle: $name = '$value' is not a number in um"
    }
    set exact [expr {$value * 1000.0}]
    set whole [expr {round($exact)}]
    set step [expr {round($twindle::rule(grid) * 1000)}]
    if {abs($exact - $whole) > 1e-6 || $whole % $step != 0} {
        set below [expr {int(floor($exact / $step)) * $step}]
        set above [expr {$below + $step}]
        error [format "twindle: %s = %s um is off the %d nm manufacturing grid (legal values nearby: %s and %s um)" \
            $name $value $step [um $below] [um $above]]
    }
    return $whole
}

proc twindle::um {nm} {
    set text [format %.3f [expr {$nm / 1000.0}]]
    set text [string trimright [string trimright $text 0] .]
    if {$text eq "" || $text eq "-"} {set text 0}
    return $text
}

proc twindle::rule_nm {name} {
    return [expr {round($twindle::rule($name) * 1000)}]
}

proc twindle::row_nm {name} {
    return [expr {round($twindle::row($name) * 1000)}]
}

# Merge a parameter dictionary with its defaults. An unknown key is an error,
# because a misspelt key would otherwise fall back to a default in silence.
proc twindle::params {procname defaults given} {
    if {[catch {dict size $given}]} {
        error "twindle: $procname parameters are not a dictionary: '$given'"
    }
    foreach key [dict keys $given] {
        if {![dict exists $defaults $key]} {
            error "twindle: $procname has no parameter '$key' (known: [join [dict keys $defaults] {, }])"
        }
    }
    set merged [dict merge $defaults $given]
    check_kit $procname [dict get $merged kit]
    dict for {key value} $merged {
        if {$value eq "<required>"} {
            error "twindle: $procname needs the parameter '$key'"
        }
    }
    return $merged
}

proc twindle::check_kit {procname kitname} {
    variable kit
    if {$kitname ne $kit} {
        error "twindle: $procname draws only for the kit $kit, not '$kitname'"
    }
    if {[info commands ::tech] ne "" && [tech name] ne $kit} {
        error "twindle: $procname needs Magic started with the $kit technology, not '[tech name]'"
    }
}

proc twindle::at_least {procname name value rulename {limit ""}} {
    if {$limit eq ""} {set limit [rule_nm $rulename]}
    if {$value < $limit} {
        error "twindle: $procname $name = [um $value] um is below $rulename ([um $limit] um)"
    }
}

proc twindle::at_most {procname name value reason limit} {
    if {$value > $limit} {
        error "twindle: $procname $name = [um $value] um is above $reason ([um $limit] um)"
    }
}

proc twindle::one_of {procname name value choices} {
    if {$value ni $choices} {
        error "twindle: $procname $name = '$value' is not one of: [join $choices {, }]"
    }
}

proc twindle::whole {procname name value {least 1}} {
    if {![string is integer -strict $value] || $value < $least} {
        error "twindle: $procname $name = '$value' is not a whole number of at least $least"
    }
}

# Box in um to nm
proc twindle::box_nm {procname name box} {
    if {[llength $box] != 4} {
        error "twindle: $procname $name = '$box' is not a box {x1 y1 x2 y2}"
    }
    set out {}
    foreach value $box coordinate {x1 y1 x2 y2} {
        lappend out [nm $value "$procname $name $coordinate"]
    }
    lassign $out x1 y1 x2 y2
    if {$x2 <= $x1 || $y2 <= $y1} {
        error "twindle: $procname $name = '$box' is empty"
    }
    return $out
}

# Shapes are collected first and painted only once every check has passed,
# so that a refused call leaves the edit cell as it was.
proc twindle::paint_all {shapes} {
    foreach shape $shapes {
        lassign $shape layer x1 y1 x2 y2
        box values [um $x1]um [um $y1]um [um $x2]um [um $y2]um
        paint $layer
    }
}

proc twindle::to_um {box} {
    set out {}
    foreach value $box {lappend out [um $value]}
    return $out
}

# Magic cuts licon, mcon and via arrays out of one contact rectangle, so a
# column of cuts is painted as one box.
proc twindle::cut_count {length size space} {
    return [expr {($length - $size) / ($size + $space) + 1}]
}
