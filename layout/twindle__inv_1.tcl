# twindle__inv_1: nfet_01v8 pull-down and pfet_01v8 pull-up on three sites

twindle::row_cell {name twindle__inv_1 sites 3}

set n [twindle::mos {device nfet_01v8 w 0.42 l 0.15 x 0.18 y 0.235 row 1 gate top gate_x 0.04
    columns {{li h} {bottom 0.1}}}]
set p [twindle::mos {device pfet_01v8 w 0.55 l 0.15 x 0.18 y 1.25 row 1 gate none
    endcap_bottom 0.155 columns {{li h bottom 0.195} {top 0.1}}}]

# Sources to the rails
twindle::rail_tie [list contact [dict get [lindex [dict get $n columns] 0] contact] rail VGND]
twindle::rail_tie [list contact [dict get [lindex [dict get $p columns] 0] contact] rail VPWR]

# Output column joins the drains
lassign [dict get [lindex [dict get $n columns] 1] li] x1 y1
lassign [dict get [lindex [dict get $p columns] 1] li] - - x2 y2
set output [dict get [twindle::wire [list box [list $x1 $y1 $x2 $y2]]] box]

# A covers the gate contact and an mcon on the met2 column at 0.23 um, on the
# tracks at 0.85 and 1.19 um. The source contact above starts at 1.445 um to
# keep li.3 from it.
twindle::pin {name A layer li1 box {0.145 0.765 0.39 1.275} direction input}
twindle::pin [dict create name Y layer li1 box $output direction output]
