# SKY130 device and row-cell generators

namespace eval twindle {
    variable home [file dirname [file normalize [info script]]]
}

foreach part {rules core mos tap via ring wire pin row} {
    source [file join $twindle::home $part.tcl]
}

package provide twindle 0.1
