# Usage: tclsh tcl/cells.tcl names ?KIND ...?

namespace eval cell_table {
    # Ports are in the schematic's order. The kit cell is the high-density cell
    # of the same function, which our area and figures are set against.
    variable rows {
        twindle__inv_1         logic    {A VGND VNB VPB VPWR Y}     {Y "!A"}       sky130_fd_sc_hd__inv_1
        twindle__buf_1         logic    {A VGND VNB VPB VPWR X}     {X "A"}        sky130_fd_sc_hd__buf_1
        twindle__nand2_1       logic    {A B VGND VNB VPB VPWR Y}   {Y "!(A&B)"}   sky130_fd_sc_hd__nand2_1
        twindle__nor2_1        logic    {A B VGND VNB VPB VPWR Y}   {Y "!(A|B)"}   sky130_fd_sc_hd__nor2_1
        twindle__schmittinv_1  schmitt  {A VGND VNB VPB VPWR Y}     {Y "!A"}       -
        twindle__schmittbuf_1  schmitt  {A VGND VNB VPB VPWR X}     {X "A"}        -
        twindle__tiehi_1       tie      {HI VGND VNB VPB VPWR}      {HI "1"}       sky130_fd_sc_hd__conb_1
        twindle__tielo_1       tie      {LO VGND VNB VPB VPWR}      {LO "0"}       sky130_fd_sc_hd__conb_1
        twindle__tap_1         tap      {VGND VPWR}                 {}             sky130_fd_sc_hd__tapvpwrvgnd_1
        twindle__fill_1        fill     {VGND VNB VPB VPWR}         {}             sky130_fd_sc_hd__fill_1
        twindle__dff_1         flop     {CLK D VGND VNB VPB VPWR Q} {Q "IQ"}       sky130_fd_sc_hd__dfxtp_1
    }

    variable kinds {logic schmitt tie tap fill flop}
    variable supplies {VPWR VGND VPB VNB}
    variable prefix twindle__
}

proc cell_table::names {args} {
    variable rows
    variable kinds
    foreach kind $args {
        if {$kind ni $kinds} {error "cell table: no kind '$kind' (known: $kinds)"}
    }
    set names {}
    foreach {name kind ports outputs kit} $rows {
        if {[llength $args] == 0 || $kind in $args} {lappend names $name}
    }
    return $names
}

proc cell_table::row {name} {
    variable rows
    foreach {row kind ports outputs kit} $rows {
        if {$row eq $name} {
            return [dict create kind $kind ports $ports outputs $outputs kit $kit]
        }
    }
    error "cell table: no cell $name"
}

proc cell_table::kind {name} {
    return [dict get [row $name] kind]
}

proc cell_table::ports {name} {
    return [dict get [row $name] ports]
}

# Outputs and Liberty functions
proc cell_table::outputs {name} {
    return [dict get [row $name] outputs]
}

proc cell_table::inputs {name} {
    variable supplies
    set outputs [dict keys [outputs $name]]
    set inputs {}
    foreach port [ports $name] {
        if {$port ni $supplies && $port ni $outputs} {lappend inputs $port}
    }
    return $inputs
}

proc cell_table::supplies {name} {
    variable supplies
    set found {}
    foreach port [ports $name] {
        if {$port in $supplies} {lappend found $port}
    }
    return $found
}

proc cell_table::kit {name} {
    set kit [dict get [row $name] kit]
    return [expr {$kit eq "-" ? "" : $kit}]
}

# Name without prefix (inv_1)
proc cell_table::short {name} {
    variable prefix
    if {![string match $prefix* $name]} {error "cell table: $name lacks the prefix $prefix"}
    return [string range $name [string length $prefix] end]
}

# Liberty function evaluation
proc cell_table::evaluate {function levels} {
    set text [string map {* & + |} $function]
    set tokens [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*|[01]|[!&|^()]|\S} $text]
    set expression {}
    foreach token $tokens {
        switch -regexp -- $token {
            {^[A-Za-z_]} {
                if {![dict exists $levels $token]} {
                    error "cell table: function '$function' names $token, which has no level"
                }
                append expression [expr {[dict get $levels $token] ? 1 : 0}]
            }
            {^[01]$} {append expression $token}
            {^[!&|^()]$} {append expression $token}
            default {error "cell table: function '$function' has '$token'"}
        }
    }
    return [expr [string map {& " && " | " || "} $expression]]
}

# The first setting of the other inputs in counting order is taken, so a nand2
# gets B = 1 and a nor2 B = 0.
proc cell_table::sensitize {name input} {
    set inputs [inputs $name]
    if {$input ni $inputs} {error "cell table: $name has no input $input"}
    set outputs [outputs $name]
    if {[dict size $outputs] != 1} {error "cell table: $name does not have one output"}
    set function [lindex $outputs 1]
    set others [lsearch -all -inline -exact -not $inputs $input]
    set count [llength $others]
    for {set code 0} {$code < (1 << $count)} {incr code} {
        set levels {}
        for {set index 0} {$index < $count} {incr index} {
            dict set levels [lindex $others $index] [expr {($code >> $index) & 1}]
        }
        set low [evaluate $function [dict merge $levels [list $input 0]]]
        set high [evaluate $function [dict merge $levels [list $input 1]]]
        if {$low != $high} {
            return [list $levels [expr {$high == 0}]]
        }
    }
    error "cell table: $name's output does not follow $input"
}

# Configured cells and port orders
proc cell_table::config_cells {path} {
    if {[catch {open $path r} channel]} {error "cell table: cannot read $path"}
    set text [read $channel]
    close $channel
    if {![regexp {(?:^|\n)cells\s*=\s*\[([^\]]*)\]} $text -> body]} {
        error "cell table: $path has no cells list"
    }
    set cells [dict create]
    foreach item [split $body ,] {
        set item [string trim $item]
        if {$item eq ""} continue
        if {![regexp {^"([A-Za-z0-9_]+)"$} $item -> cell]} {
            error "cell table: $path: cells entry $item does not parse"
        }
        dict set cells $cell {}
    }
    if {[dict size $cells] == 0} {error "cell table: $path has an empty cells list"}
    foreach block [lrange [split [string map {{[[cell]]} \x01} $text] \x01] 1 end] {
        set block [lindex [split [string map {"\n\[" \x02} $block] \x02] 0]
        if {![regexp -line {^name\s*=\s*"([^"]+)"} $block -> cell]} {
            error "cell table: $path has a \[\[cell\]\] without a name"
        }
        if {![dict exists $cells $cell]} {
            error "cell table: $path has a \[\[cell\]\] for $cell, which its cells list lacks"
        }
        if {[regexp -line {^ports\s*=\s*"([^"]*)"} $block -> ports]} {
            dict set cells $cell $ports
        }
    }
    return $cells
}

# Differences from a configuration
proc cell_table::config_differences {path} {
    set configured [config_cells $path]
    set differences {}
    foreach name [names] {
        if {![dict exists $configured $name]} {
            lappend differences "$name is in the cell table but not in $path"
            continue
        }
        set ports [dict get $configured $name]
        if {$ports eq ""} {
            lappend differences "$name has no ports line in $path"
        } elseif {$ports ne [ports $name]} {
            lappend differences "$name has ports {$ports} in $path but {[ports $name]} in the cell table"
        }
    }
    dict for {name ports} $configured {
        if {$name ni [names]} {lappend differences "$name is in $path but not in the cell table"}
    }
    return $differences
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set command [lindex $argv 0]
    switch -- $command {
        names {puts [join [cell_table::names {*}[lrange $argv 1 end]] \n]}
        default {
            puts stderr "usage: tclsh tcl/cells.tcl names ?KIND ...?"
            exit 2
        }
    }
}
