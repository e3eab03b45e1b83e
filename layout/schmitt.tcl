# The six-transistor Schmitt stage of schmittinv_1 and schmittbuf_1

# Draws the stage from x = 0.195 to 3.135 um in a frame of seven or more
# sites and returns the feedback nfet and Y's pin box.
proc draw_schmitt_stage {} {
    # Input stack: VGND, nx, Y below and VPWR, px, Y above, both gates on A
    set n [twindle::mos {device nfet_01v8 w 0.42 l 0.25 nf 2 x 0.195 y 0.235 row 1 gate top gate_x 0
        columns {{li h} {bottom 0.1} {bottom 0.1}}}]
    set p [twindle::mos {device pfet_01v8 w 0.55 l 0.25 nf 2 x 0.195 y 1.25 row 1 gate none
        endcap_bottom 0.155 columns {{li h bottom 0.195} {top 0.1} {top 0.1}}}]

    # Feedback pair, two fingers each around the mid node: VPWR, nx, VPWR
    # below and VGND, px, VGND above. Y's gate contact sits in the gap left
    # of the pair, because the pair's supply straps fill the band above it.
    set feedback_n [twindle::mos {device nfet_01v8 w 0.42 l 0.25 nf 2 x 1.775 y 0.235 row 1 gate top gate_x -0.275
        columns {{li h} {li h top 0.075} {bottom 0.1}}}]
    set feedback_p [twindle::mos {device pfet_01v8 w 0.55 l 0.25 nf 2 x 1.775 y 1.25 row 1 gate none
        endcap_bottom 0.155 columns {{li h} {li h bottom 0.21} {top 0.1}}}]

    set columns_n [dict get $n columns]
    set columns_p [dict get $p columns]
    set columns_feedback_n [dict get $feedback_n columns]
    set columns_feedback_p [dict get $feedback_p columns]

    # Stack sources to the rails
    twindle::rail_tie [list contact [dict get [lindex $columns_n 0] contact] rail VGND]
    twindle::rail_tie [list contact [dict get [lindex $columns_p 0] contact] rail VPWR]

    # Y: the drains, then right to the feedback gate contact and on past the
    # met2 column at 1.61 um, far enough for a whole mcon there
    lassign [dict get [lindex $columns_n 2] li] x1 y1
    lassign [dict get [lindex $columns_p 2] li] - - x2 y2
    twindle::wire [list box [list $x1 $y1 $x2 $y2]]
    lassign [dict get $feedback_n gate_li] - gy1 gx2 gy2
    set output [dict get [twindle::wire [list box [list $x1 $gy1 [expr {$gx2 + 0.055}] $gy2]]] box]

    # Supply straps of the pair on li1: VPWR joins the nfet's outer columns
    # low in the band and VGND the pfet's high in it, with the mid nodes'
    # contacts kept short beneath and above them. The inner ends rise from
    # the right edge of their li1, clear of Y's gate contact.
    set straps {}
    foreach columns [list $columns_feedback_n $columns_feedback_p] band {{0.75 0.92} {1.09 1.26}} {
        lassign $band low high
        set inner [dict get [lindex $columns 0] li]
        set outer [dict get [lindex $columns 2] li]
        foreach li [list $inner $outer] {
            lassign $li - y1 x2 y2
            twindle::wire [list box [list [expr {$x2 - 0.17}] [expr {min($y1, $low)}] $x2 [expr {max($y2, $high)}]]]
        }
        set strap [list [expr {[lindex $inner 2] - 0.17}] $low [lindex $outer 2] $high]
        twindle::wire [list box $strap]
        lappend straps $strap
    }
    lassign $straps vpwr_strap vgnd_strap

    # nx and px on metal1 from the stack's middle column to the pair's. The
    # pair's mcons are placed from the column, not its contact, so that they
    # stay in place when a fault test removes the contact. The stack's nx mcon
    # is taller, so that its metal1 grows along y and leaves room for the
    # VGND drop beside it. Between the mcons nx's wire ends 0.155 um below a
    # landing on the track at 0.85 um, which the router needs to reach Y.
    set links {}
    foreach stack [list [lindex $columns_n 1] [lindex $columns_p 1]] \
            feedback [list [lindex $columns_feedback_n 1] [lindex $columns_feedback_p 1]] \
            stack_span {{0.44 0.69} {1.46 1.63}} span {{0.41 0.58} {1.46 1.63}} wire_span {{0.38 0.58} {1.43 1.66}} {
        set near [twindle::via_stack [list box [mcon_box $stack {*}$stack_span]]]
        set far [twindle::via_stack [list box [mcon_box $feedback {*}$span]]]
        lassign [dict get $near metal1] x1
        lassign [dict get $far metal1] - - x2
        twindle::wire [list layer metal1 box [list $x1 [lindex $wire_span 0] $x2 [lindex $wire_span 1]]]
        lappend links [dict get $far metal1]
    }

    # VPWR strap up to its rail on metal1, right of the pair's px link
    set x [expr {[lindex $links 1 2] + 0.25}]
    lassign $vpwr_strap - low - high
    set rise [twindle::via_stack [list box [list $x $low [expr {$x + 0.17}] $high]]]
    twindle::wire [list layer metal1 box [list $x [lindex [dict get $rise metal1] 1] [expr {$x + 0.17}] 2.04]]

    # VGND strap down to its rail on metal1. The mcon sits 0.1 um inside the
    # strap, so that its landing keeps met1.2 from one on Y's pin. The drop
    # runs between nx's mcon and the landings that A's pin needs on its tracks.
    lassign $vgnd_strap left low - high
    set x [expr {$left + 0.1}]
    set drop [twindle::via_stack [list box [list $x $low [expr {$x + 0.17}] $high]]]
    set column 0.455
    twindle::wire [list layer metal1 box [list $column 1.12 [lindex [dict get $drop metal1] 0] 1.26]]
    twindle::wire [list layer metal1 box [list $column 0 [expr {$column + 0.14}] 1.26]]

    return [dict create feedback_n $feedback_n output $output]
}

# An mcon centred in a diffusion column
proc mcon_box {column y1 y2} {
    lassign [dict get $column x] x1 x2
    set left [expr {round(($x1 + $x2 - 0.17) * 100) / 200.0}]
    return [list $left $y1 [expr {$left + 0.17}] $y2]
}
