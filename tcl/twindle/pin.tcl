# Ports

proc twindle::pin_defaults {} {
    return {name <required> layer <required> box <required> direction input use signal kit sky130A}
}

# A pin on a routing layer paints its own box, so that the box judged for
# access below is always drawn.
proc twindle::pin {{given {}}} {
    set procname twindle::pin
    set p [params $procname [pin_defaults] $given]
    set name [dict get $p name]
    if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $name]} {
        error "twindle: $procname name '$name' is not a port name"
    }
    one_of $procname layer [dict get $p layer] {li1 locali metal1 metal2 nwell pwell}
    one_of $procname direction [dict get $p direction] {input output inout}
    one_of $procname use [dict get $p use] {signal power ground}
    set box [box_nm $procname box [dict get $p box]]
    set layer [dict get $p layer]
    if {$layer eq "li1"} {set layer locali}
    set direction [dict get $p direction]
    set class [dict get {input input output output inout bidirectional} $direction]

    # Access
    if {[dict get $p use] eq "signal" && $direction ne "inout" && $layer in {locali metal1}} {
        pin_column $procname $name $box
    }
    if {$direction eq "input" && $layer eq "locali"} {
        pin_tracks $procname $name $box
    }

    if {$layer in {locali metal1 metal2}} {
        paint_all [list [concat $layer $box]]
    }

    # Magic answers port last only with a box present
    lassign $box x1 y1 x2 y2
    box values [um $x1]um [um $y1]um [um $x2]um [um $y2]um
    set index [expr {[port last] + 1}]
    if {$index < 1} {set index 1}
    label $name c $layer
    port make $index
    port class $class
    port use [dict get $p use]
    return [dict create name $name layer $layer box [to_um $box] index $index]
}

# The box must cross a met2 column inside its x range, not at an edge.
proc twindle::pin_column {procname name box} {
    lassign $box x1 - x2 -
    set offset [row_nm met2_offset]
    set pitch [row_nm met2_pitch]
    set next [expr {$offset + (($x1 - $offset) / $pitch + 1) * $pitch}]
    if {$next < $x2} return
    error "twindle: $procname $name spans x = [um $x1] to [um $x2] um and crosses no met2 column\
        (met2_offset [um $offset] + k * met2_pitch [um $pitch] um), so it must run past x = [um $next] um\
        or start before x = [um [expr {$next - $pitch}]] um"
}

# Tracks from met1_offset at met1_pitch inside the cell (nm)
proc twindle::met1_tracks {} {
    set tracks {}
    for {set y [row_nm met1_offset]} {$y < [row_nm height]} {incr y [row_nm met1_pitch]} {
        lappend tracks $y
    }
    return $tracks
}

# Half sizes of the two met1 landings on an mcon: met1.5 along x or along y,
# met1.4 across
proc twindle::landings {} {
    set half [expr {[rule_nm mcon.1] / 2}]
    set side [expr {$half + [rule_nm met1.4]}]
    set end [expr {$half + [rule_nm met1.5]}]
    return [list [list $end $side] [list $side $end]]
}

# Does the halo of a landing at met1.2 overlap a rail of the row?
proc twindle::near_rail {y1 y2} {
    set half_rail [expr {[row_nm rail_width] / 2}]
    foreach centre [list 0 [row_nm height]] {
        if {$y1 < $centre + $half_rail && $y2 > $centre - $half_rail} {return 1}
    }
    return 0
}

# Some landing on the track keeps met1.2 from both rails
proc twindle::clear_of_rails {track} {
    set space [rule_nm met1.2]
    foreach landing [landings] {
        set half_y [lindex $landing 1]
        if {![near_rail [expr {$track - $half_y - $space}] [expr {$track + $half_y + $space}]]} {return 1}
    }
    return 0
}

# Does the edit cell hold metal1, or a contact to it, inside the box? Shapes
# that only touch the box are not found.
proc twindle::metal1_in {x1 y1 x2 y2} {
    box values [um $x1]um [um $y1]um [um $x2]um [um $y2]um
    select clear
    select area
    set layers [lindex [what -list] 0]
    select clear
    foreach layer $layers {
        if {$layer in {metal1 viali mcon via1 via}} {return 1}
    }
    return 0
}

# Can an mcon centred on the track, anywhere from x1 to x2, take a landing
# that keeps met1.2 from the rails and from the cell's own metal1?
proc twindle::track_reached {x1 x2 track} {
    set half [expr {[rule_nm mcon.1] / 2}]
    set space [rule_nm met1.2]
    set step [expr {round($twindle::rule(grid) * 1000)}]
    foreach landing [landings] {
        lassign $landing half_x half_y
        set low [expr {$track - $half_y - $space}]
        set high [expr {$track + $half_y + $space}]
        if {[near_rail $low $high]} continue
        set reach [expr {$half_x + $space}]
        if {![metal1_in [expr {$x1 + $half - $reach}] $low [expr {$x2 - $half + $reach}] $high]} {return 1}
        for {set centre [expr {$x1 + $half}]} {$centre <= $x2 - $half} {incr centre $step} {
            if {![metal1_in [expr {$centre - $reach}] $low [expr {$centre + $reach}] $high]} {return 1}
        }
    }
    return 0
}

# An input on li1 must hold a whole mcon (mcon.1) centred on input_tracks
# met1 tracks, each with room for its landing.
proc twindle::pin_tracks {procname name box} {
    variable row
    lassign $box x1 y1 x2 y2
    set half [expr {[rule_nm mcon.1] / 2}]
    at_least $procname "input $name width" [expr {$x2 - $x1}] mcon.1
    set reached {}
    set blocked {}
    set open {}
    foreach track [met1_tracks] {
        set held [expr {$track - $half >= $y1 && $track + $half <= $y2}]
        if {$held && [track_reached $x1 $x2 $track]} {
            lappend reached $track
        } elseif {$held} {
            lappend blocked $track
        } elseif {[clear_of_rails $track]} {
            lappend open $track
        }
    }
    set needed $row(input_tracks)
    if {[llength $reached] >= $needed} return

    set count [llength $reached]
    set message "twindle: $procname input $name on li1 reaches $count met1 [expr {$count == 1 ? "track" : "tracks"}] with an mcon"
    if {$reached ne ""} {
        append message " (y = [join [lmap track $reached {um $track}] {, }] um)"
    }
    append message ", below input_tracks ($needed)"
    if {$blocked ne ""} {
        append message ". Its landing at y = [join [lmap track $blocked {um $track}] {, }] um comes within met1.2 ([um [rule_nm met1.2]] um) of a rail or the cell's metal1"
    }

    # Nearest track the box could still grow to
    set best {}
    foreach track $open {
        if {$track > $y2 - $half} {
            set cost [expr {$track + $half - $y2}]
            set fix "run up to y = [um [expr {$track + $half}]] um"
        } else {
            set cost [expr {$y1 - ($track - $half)}]
            set fix "start at y = [um [expr {$track - $half}]] um"
        }
        if {$best eq "" || $cost < [lindex $best 0]} {
            set best [list $cost $fix $track]
        }
    }
    if {$best ne ""} {
        append message ". To hold an mcon (mcon.1 [um [rule_nm mcon.1]] um) on the track at y = [um [lindex $best 2]] um, the box must [lindex $best 1]"
    }
    error $message
}
