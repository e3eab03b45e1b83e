# twindle__inv_1: nfet_01v8 pull-down and pfet_01v8 pull-up on three sites

twindle::row_cell {name twindle__inv_1 sites 3}

# The pfet sits at the top of its band, so that its contacts start at
# 1.445 um with their least inset and keep li.3 from A.
set n [twindle::mos {device nfet_01v8 w 0.42 l 0.25 x 0.18 y 0.235 row 1 gate top gate_x 0.04
    columns {{li h} {bottom 0.1}}}]
set p [twindle::mos {device pfet_01v8 w 0.42 l 0.25 x 0.18 y 1.385 row 1 gate none
    endcap_bottom 0.29 columns {{li h} {top 0.1}}}]

# Sources to the rails
twindle::rail_tie [list contact [dict get [lindex [dict get $n columns] 0] contact] rail VGND]
twindle::rail_tie [list contact [dict get [lindex [dict get $p columns] 0] contact] rail VPWR]

# The drain column lies between the met2 columns at 0.69 and 1.15 um, so Y
# widens to the right past 1.15 um.
lassign [dict get [lindex [dict get $n columns] 1] li] x1 y1
lassign [dict get [lindex [dict get $p columns] 1] li] - - - y2
set output [dict get [twindle::wire [list box [list $x1 $y1 1.2 $y2]]] box]

# A covers the gate contact and an mcon on the met2 column at 0.23 um, on the
# tracks at 0.85 and 1.19 um
twindle::pin {name A layer li1 box {0.145 0.765 0.39 1.275} direction input}
twindle::pin [dict create name Y layer li1 box $output direction output]
