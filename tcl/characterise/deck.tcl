# One cell at one corner

namespace eval characterise {
    # gmin = 1e-15 as in sign-off, because the default gmin leak is the order of
    # a minimum hvt pfet's current at ss_025C_0v40 (design review finding 3).
    variable options "gmin=1e-15 abstol=$dc_abstol reltol=1e-4 method=gear"
}

proc characterise::relative_path {target folder} {
    set up [llength [file split $folder]]
    return [file join {*}[lrepeat $up ..] $target]
}

# Netlist port order
proc characterise::netlist_ports {path cell} {
    if {[catch {open $path r} channel]} {
        error "characterise: cannot read $path"
    }
    set text [read $channel]
    close $channel
    set pattern "(?in)^\\.subckt\\s+[string map {. \\.} $cell]\\s+(\[^\\n\]*)$"
    if {![regexp $pattern $text -> ports]} {
        error "characterise: $path has no .subckt $cell"
    }
    return [string toupper [regexp -all -inline {\S+} $ports]]
}

proc characterise::plan {cell corner ports loads netlist models} {
    variable supplies
    set row [cell $cell]
    set power [split_ports $cell $ports]
    if {[cell_kind $cell] in {logic flop} && [llength $loads] < 2} {
        error "characterise: $cell needs loads in the cell table"
    }
    set facts {}
    dict for {port supply} $supplies {
        if {$port in $power} {dict set facts $port $supply}
    }
    set plan [dict create cell $cell corner $corner ports $ports \
        inputs [dict get $row inputs] outputs [dict get $row outputs] \
        supplies $facts arcs [arcs $cell] loads $loads netlist $netlist models $models]
    if {[cell_kind $cell] eq "flop"} {
        set plan [dict merge $plan [dict filter $row key kind clock data output]]
    }
    return $plan
}

proc characterise::deck_text {plan stage} {
    variable options
    if {[is_flop $plan]} {return [flop_deck_text $plan $stage]}
    set corner [dict get $plan corner]
    set vdd [dict get $corner vdd]
    set cell [dict get $plan cell]

    set lines [list "* $cell at [dict get $corner name]: [dict get $corner process], $vdd V, [dict get $corner temp] C"]
    lappend lines ".lib \"[dict get $plan models]\" [dict get $corner process]"
    lappend lines ".include \"[dict get $plan netlist]\""
    lappend lines ".option $options" ".temp [dict get $corner temp]"

    set params [list vdd=$vdd load=1e-15 ramp=1e-12 t1=1e-12 t2=1e-9]
    foreach pin [dict get $plan inputs] {
        lappend params s_[node $pin]=0 e_[node $pin]=0
    }
    foreach output [dict keys [dict get $plan outputs]] {
        lappend params gforce_[node $output]=0
    }
    lappend lines ".param [join $params]"
    lappend lines "xdut [join [lmap port [dict get $plan ports] {node $port}]] $cell"

    lassign [supply_sources $plan] sources saved
    lappend lines {*}$sources
    foreach pin [dict get $plan inputs] {
        set name [node $pin]
        lappend lines "v$name $name 0 pwl(0 {s_$name} {t1} {s_$name} {t1+ramp} {e_$name} {t2} {e_$name} {t2+ramp} {s_$name})"
        lappend saved v($name) i(v$name)
    }
    # Output loads and force sources
    foreach output [dict keys [dict get $plan outputs]] {
        set name [node $output]
        lappend lines "cload_$name $name 0 {load}"
        lappend lines "bforce_$name $name 0 i={gforce_$name}*(v($name)-{vdd/2})"
        lappend saved v($name)
    }
    lappend lines ".save [join $saved]"

    lappend lines .control {*}[dc_commands $plan] "echo dc_end"
    foreach step {prerun sweep} {
        lappend lines "shell tclsh $stage $step" "source $step.cmd"
    }
    lappend lines quit .endc .end
    return [join $lines \n]\n
}

# A source on each supply port, and the currents to save
proc characterise::supply_sources {plan} {
    set lines {}
    set saved {}
    dict for {port facts} [dict get $plan supplies] {
        lappend lines "v[node $port] [node $port] 0 [expr {[dict get $facts level] ? {{vdd}} : 0}]"
        lappend saved i(v[node $port])
    }
    return [list $lines $saved]
}

proc characterise::write_job {folder plan stage} {
    file mkdir $folder
    foreach name [glob -nocomplain -directory $folder *] {file delete -force $name}
    set channel [open [file join $folder plan.tcl] w]
    puts $channel [list set plan $plan]
    close $channel
    set channel [open [file join $folder deck.sp] w]
    puts -nonewline $channel [deck_text $plan $stage]
    close $channel
    # ngspice start-up file
    set channel [open [file join $folder .spiceinit] w]
    puts $channel "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\nset norefvalue\nset numdgt=10"
    close $channel
}
