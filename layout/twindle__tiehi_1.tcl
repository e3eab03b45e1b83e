# twindle__tiehi_1: HI from a pfet_01v8 whose gate an nfet_01v8 holds low, on three sites

twindle::row_cell {name twindle__tiehi_1 sites 3}

# The nfet (gate HI, drain x) sits left and the pfet (gate x, drain HI) right,
# with each gate contact over the far side of its own device
set n [twindle::mos {device nfet_01v8 w 0.42 l 0.15 x 0.135 y 0.235 row 1 gate top gate_x 0.04
    columns {{li h} {bottom 0.1}}}]
set p [twindle::mos {device pfet_01v8 w 0.42 l 0.15 x 0.565 y 1.25 row 1 gate bottom gate_x 0.47
    columns {{top 0.1} {li h}}}]
set columns_n [dict get $n columns]
set columns_p [dict get $p columns]

# Sources to the rails
twindle::rail_tie [list contact [dict get [lindex $columns_n 0] contact] rail VGND]
twindle::rail_tie [list contact [dict get [lindex $columns_p 1] contact] rail VPWR]

# x: the nfet drain up to the pfet gate, low in the band
lassign [dict get [lindex $columns_n 1] li] x1 y1 x2 -
lassign [dict get $p gate_li] - - gx2 -
twindle::wire [list box [list $x1 $y1 $x2 0.9]]
twindle::wire [list box [list $x1 0.73 $gx2 0.9]]

# HI: the pfet drain down to the nfet gate, high in the band
lassign [dict get [lindex $columns_p 0] li] x1 - x2 y2
lassign [dict get $n gate_li] gx1 - - gy2
set output [dict get [twindle::wire [list box [list $x1 $gy2 $x2 $y2]]] box]
twindle::wire [list box [list $gx1 $gy2 $x2 [expr {$gy2 + 0.17}]]]

twindle::pin [dict create name HI layer li1 box $output direction output]
