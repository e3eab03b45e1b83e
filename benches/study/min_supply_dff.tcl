# Usage: tclsh benches/study/min_supply_dff.tcl ?-view kit|extracted? ?-corners "C ..."? ?-jobs N?

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root tests lib.tcl]

namespace eval study {
    variable decks {extracted benches/min_supply_dff.sp kit benches/min_supply_dff_kit.sp}
    variable work build/study/min_supply_dff
    variable jobs 2
    variable results {}
}

# The corners of the locked limits, in their order there
proc study::corners {path} {
    set corners {}
    set inside 0
    foreach line [split [read_text $path] \n] {
        set line [string trim $line]
        if {[string match {\[*} $line]} {
            set inside [expr {$line eq {[[corner]]}}]
        } elseif {$inside && [regexp {^name\s*=\s*"([^"]+)"$} $line -> name]} {
            lappend corners $name
            set inside 0
        }
    }
    if {[llength $corners] == 0} {error "min_supply_dff: $path names no corner"}
    return $corners
}

# The figure a view's deck prints
proc study::figure {view} {
    set cell [lindex [cell_table::names flop] 0]
    switch -- $view {
        extracted {return [cell_table::short $cell]_mv}
        kit {return [regsub {^sky130_fd_sc_hd__} [cell_table::kit $cell] {}]_mv}
    }
    error "min_supply_dff: no view '$view'"
}

# The figure of one corner from what signoff sim printed
proc study::read_figure {output view corner} {
    set name [figure $view]
    set figures [sim_figures $output min_supply $corner]
    if {![dict exists $figures $name]} {
        error "min_supply_dff: no $name at $corner (printed: [dict keys $figures])"
    }
    return [dict get $figures $name]
}

# A committed deck that is not what its generator writes would give figures
# of some other bench
proc study::check_deck {view deck} {
    set arguments [expr {$view eq "extracted" ? {} : [list -view $view]}]
    set written [exec tclsh benches/min_supply_dff.tcl {*}$arguments]
    if {[string trimright [read_text $deck] \n] ne [string trimright $written \n]} {
        error "min_supply_dff: $deck is not what tclsh benches/min_supply_dff.tcl $arguments writes"
    }
}

# Each job runs one corner through signoff sim on a scratch configuration of
# its own, because signoff runs one configuration at a time
proc study::run {view corners} {
    variable decks
    variable work
    variable jobs
    variable pending $corners
    variable free {}
    variable running 0
    variable results {}
    set deck [dict get $decks $view]
    check_deck $view $deck
    for {set slot 1} {$slot <= $jobs} {incr slot} {
        set config [file join $work min_supply_dff_${view}_$slot.toml]
        scratch_config $config [deck_pattern min_supply] "\\1$deck\""
        lappend free $config
    }
    set ::env(OMP_NUM_THREADS) 1
    while {[llength $pending] || $running} {
        while {[llength $free] && [llength $pending]} {
            set corner [lindex $pending 0]
            set pending [lrange $pending 1 end]
            set config [lindex $free 0]
            set free [lrange $free 1 end]
            set channel [open |[list signoff sim $config min_supply --corner $corner --samples 0 2>@1] r]
            fconfigure $channel -blocking 0
            fileevent $channel readable [list study::collect $channel $config $view $corner [clock milliseconds] ""]
            incr running
        }
        vwait study::running
    }
    return $results
}

# signoff sim exits non-zero while any row is unmeasured, so its exit status
# is left aside and the corner's own line decides
proc study::collect {channel config view corner start output} {
    variable free
    variable running
    variable results
    append output [read $channel]
    if {![eof $channel]} {
        fileevent $channel readable [list study::collect $channel $config $view $corner $start $output]
        return
    }
    fconfigure $channel -blocking 1
    catch {close $channel}
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    if {[catch {read_figure $output $view $corner} value]} {
        dict set results $corner [list error $value $seconds]
        puts [format "%s failed after %.0f s: %s" $corner $seconds $value]
        puts [join [lrange [split [string trimright $output] \n] end-10 end] \n]
    } else {
        dict set results $corner [list value $value $seconds]
        puts [format "%s %s=%s (%.0f s)" $corner [figure $view] $value $seconds]
    }
    flush stdout
    lappend free $config
    incr running -1
}

proc study::main {arguments} {
    variable jobs
    set view kit
    set corners [corners signoff/twindle.limits.toml]
    set usage "min_supply_dff: usage: tclsh benches/study/min_supply_dff.tcl ?-view kit|extracted? ?-corners \"C ...\"? ?-jobs N?"
    if {[llength $arguments] % 2} {error $usage}
    foreach {option value} $arguments {
        switch -- $option {
            -view {
                if {$value ni {kit extracted}} {error $usage}
                set view $value
            }
            -corners {
                set known $corners
                set corners {}
                foreach corner $value {
                    if {$corner ni $known} {error "min_supply_dff: no corner $corner in signoff/twindle.limits.toml"}
                    lappend corners $corner
                }
                if {[llength $corners] == 0} {error $usage}
            }
            -jobs {
                if {![string is integer -strict $value] || $value < 1} {error $usage}
                set jobs $value
            }
            default {error $usage}
        }
    }
    set start [clock milliseconds]
    set results [run $view $corners]
    set failed 0
    foreach corner $corners {
        if {[lindex [dict get $results $corner] 0] eq "error"} {incr failed}
    }
    puts [format "min_supply_dff %s: %d corners, %d failed, in %.0f s" $view [llength $corners] $failed \
        [expr {([clock milliseconds] - $start) / 1000.0}]]
    return [expr {$failed > 0}]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    cd $root
    if {[catch {study::main $argv} status]} {
        puts stderr $status
        exit 2
    }
    exit $status
}
