# twindle__tielo_1: LO from an nfet_01v8 whose gate a pfet_01v8 holds high, on three sites

twindle::row_cell {name twindle__tielo_1 sites 3}

# The pfet (gate LO, drain y) sits left and the nfet (gate y, drain LO) right,
# with each gate contact over the far side of its own device
set p [twindle::mos {device pfet_01v8 w 0.42 l 0.15 x 0.135 y 1.25 row 1 gate bottom gate_x 0.04
    columns {{li h} {top 0.1}}}]
set n [twindle::mos {device nfet_01v8 w 0.42 l 0.15 x 0.565 y 0.235 row 1 gate top gate_x 0.47
    columns {{bottom 0.1} {li h}}}]
set columns_n [dict get $n columns]
set columns_p [dict get $p columns]

# Sources to the rails
twindle::rail_tie [list contact [dict get [lindex $columns_p 0] contact] rail VPWR]
twindle::rail_tie [list contact [dict get [lindex $columns_n 1] contact] rail VGND]

# y: the pfet drain down to the nfet gate, high in the band
lassign [dict get [lindex $columns_p 1] li] x1 - x2 y2
lassign [dict get $n gate_li] - - gx2 gy2
twindle::wire [list box [list $x1 $gy2 $x2 $y2]]
twindle::wire [list box [list $x1 $gy2 $gx2 [expr {$gy2 + 0.17}]]]

# LO: the nfet drain up to the pfet gate, low in the band
lassign [dict get [lindex $columns_n 0] li] x1 y1 x2 -
lassign [dict get $p gate_li] gx1 - - -
set output [dict get [twindle::wire [list box [list $x1 $y1 $x2 0.9]]] box]
twindle::wire [list box [list $gx1 0.73 $x2 0.9]]

twindle::pin [dict create name LO layer li1 box $output direction output]
