# twindle__nor2_1: parallel nfet_01v8 pull-down and series pfet_01v8 pull-up on four sites

twindle::row_cell {name twindle__nor2_1 sites 4}

# The stacked pfets keep the nfets' gate pitch. A's contact sits over the
# source column at the left and B's just right of its gate, over the
# right-hand source column.
set n [twindle::mos {device nfet_01v8 w 0.42 l 0.25 nf 2 x 0.135 y 0.235 row 1 gate top
    groups {a b} gate_x {a 0.04 b 0.915}
    columns {{li h} {bottom 0.1} {li h}}}]
set p [twindle::mos {device pfet_01v8 w 0.42 l 0.25 nf 2 x 0.135 y 1.385 row 1 gate none
    endcap_bottom 0.29 columns {{li h} {contact 0 width 0.28} {li h top 0.1}}}]
set columns_n [dict get $n columns]
set columns_p [dict get $p columns]

# Sources to the rails
foreach index {0 2} {
    twindle::rail_tie [list contact [dict get [lindex $columns_n $index] contact] rail VGND]
}
twindle::rail_tie [list contact [dict get [lindex $columns_p 0] contact] rail VPWR]

# Y runs over the stack from the pfets' drain, then down to the nfets'. Its
# drop starts left of the drain contact to cross the met2 column at 0.69 um.
lassign [dict get [lindex $columns_p 2] li] - py1 px2 -
lassign [dict get [lindex $columns_n 1] li] - ny1 nx2 -
twindle::wire [list box [list 0.6 $py1 $px2 [expr {$py1 + 0.17}]]]
set output [dict get [twindle::wire [list box [list 0.6 $ny1 $nx2 [expr {$py1 + 0.17}]]]] box]

# Each input covers its gate contact and an mcon on a met2 column (0.23 and
# 1.15 um), on the tracks at 0.85 and 1.19 um. They run as wide as li.3 to Y
# allows. With pins as narrow as the other cells', ngspice aborted one
# tt_025C_0v40 point of the characteriser on a last timestep of 4e-19 s just
# short of its stop time, so we keep the boxes that characterise cleanly.
twindle::pin {name A layer li1 box {0.095 0.765 0.43 1.275} direction input}
twindle::pin {name B layer li1 box {1.045 0.765 1.38 1.275} direction input}
twindle::pin [dict create name Y layer li1 box $output direction output]
