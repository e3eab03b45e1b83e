# The six-transistor Schmitt stage of schmittinv_1 and schmittbuf_1

# Draws the stage from x = 0.135 to 2.535 um in a frame of six or more sites
# and returns the input stack's devices, the feedback nfet and Y's li1 column.
proc draw_schmitt_stage {} {
    # Input stack: VGND, nx, Y below and VPWR, px, Y above, both gates on A
    set n [twindle::mos {device nfet_01v8 w 0.42 l 0.15 nf 2 x 0.135 y 0.235 row 1 gate top gate_x 0.04
        columns {{li h} {bottom 0.1} {bottom 0.1}}}]
    set p [twindle::mos {device pfet_01v8 w 0.55 l 0.15 nf 2 x 0.135 y 1.25 row 1 gate none
        endcap_bottom 0.155 columns {{li h bottom 0.195} {top 0.1} {top 0.1}}}]

    # Feedback pair on its own diffusion: nx' and VPWR below, px' and VGND above,
    # one gate on Y. Their left contacts stay clear of Y's gate contact between them.
    set feedback_n [twindle::mos {device nfet_01v8 w 0.42 l 0.15 x 1.515 y 0.235 row 1 gate top gate_x 0.04
        columns {{bottom 0.1 top 0.14} {bottom 0.1}}}]
    set feedback_p [twindle::mos {device pfet_01v8 w 0.55 l 0.15 x 1.515 y 1.25 row 1 gate none
        endcap_bottom 0.155 columns {{bottom 0.095 top 0.1} {li h}}}]

    set columns_n [dict get $n columns]
    set columns_p [dict get $p columns]
    set columns_feedback_n [dict get $feedback_n columns]
    set columns_feedback_p [dict get $feedback_p columns]

    # Input stack sources to the rails
    twindle::rail_tie [list contact [dict get [lindex $columns_n 0] contact] rail VGND]
    twindle::rail_tie [list contact [dict get [lindex $columns_p 0] contact] rail VPWR]

    # Y: the drains, then across the band to the feedback gate
    lassign [dict get [lindex $columns_n 2] li] x1 y1
    lassign [dict get [lindex $columns_p 2] li] - - x2 y2
    set output [dict get [twindle::wire [list box [list $x1 $y1 $x2 $y2]]] box]
    lassign [dict get $feedback_n gate_li] - gy1 gx2 gy2
    twindle::wire [list box [list $x1 $gy1 $gx2 $gy2]]

    # nx and px reach the feedback pair on metal1, across Y's column. The far
    # mcon sits on an li1 stub left of the feedback column, so that its metal1
    # keeps clear of the feedback nfet's rail link. The stub is placed from the
    # column's edge and runs over its contact (0.04 um in from that edge), so
    # that it stays in place when a fault test removes the contact.
    foreach {inner feedback y1 y2} [list [lindex $columns_n 1] [lindex $columns_feedback_n 0] 0.41 0.58 \
            [lindex $columns_p 1] [lindex $columns_feedback_p 0] 1.46 1.63] {
        lassign [dict get $inner contact] x1 - x2 -
        set near [twindle::via_stack [list box [list $x1 $y1 $x2 $y2]]]
        lassign [dict get $feedback x] edge -
        set stub [expr {$edge - 0.14}]
        twindle::wire [list box [list $stub $y1 [expr {$edge + 0.21}] $y2]]
        set far [twindle::via_stack [list box [list $stub $y1 [expr {$stub + 0.17}] $y2]]]
        lassign [dict get $near metal1] mx1 my1
        lassign [dict get $far metal1] - - mx2 my2
        twindle::wire [list layer metal1 box [list $mx1 $my1 $mx2 $my2]]
    }

    # The feedback nfet's drain climbs to VPWR on metal1 over the feedback pfet
    lassign [dict get [lindex $columns_feedback_n 1] contact] x1 - x2 -
    set rail [twindle::via_stack [list box [list $x1 0.44 $x2 0.61]]]
    twindle::wire [list layer metal1 box [list [expr {$x1 - 0.03}] [lindex [dict get $rail metal1] 1] [expr {$x2 + 0.03}] 2.04]]

    # The feedback pfet's drain steps right, clear of that nfet, and drops to VGND
    lassign [dict get [lindex $columns_feedback_p 1] contact] x1 y1 x2 y2
    set drop [expr {$x2 + 0.17}]
    twindle::wire [list box [list $x1 $y1 [expr {$drop + 0.17}] $y2]]
    twindle::wire [list box [list $drop 0 [expr {$drop + 0.17}] $y2]]

    return [dict create n $n p $p feedback_n $feedback_n output $output]
}
