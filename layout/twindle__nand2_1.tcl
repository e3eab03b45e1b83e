# twindle__nand2_1: series nfet_01v8 pull-down and parallel pfet_01v8 pull-up (L 0.28 um) on four sites

twindle::row_cell {name twindle__nand2_1 sites 4}

# The pfets are 30 nm longer than the nfets, which hold them at ss_100C_1v60.
# Each nfet gate starts where its pfet gate does, so each gate runs from one
# device to the other with a 30 nm step on its right. B's contact sits over
# the source column at the left and A's just right of its gate, over the n
# output column, whose contact stays low for it.
set n [twindle::mos {device nfet_01v8 w 0.42 l 0.25 nf 2 x 0.135 y 0.235 row 1 gate top
    groups {b a} gate_x {b 0.04 a 0.945}
    columns {{li h} {contact 0 width 0.28} {bottom 0.1 top 0.14}}}]
set p [twindle::mos {device pfet_01v8 w 0.42 l 0.28 nf 2 x 0.135 y 1.385 row 1 gate none
    endcap_bottom 0.29 columns {{li h} {top 0.1} {li h}}}]
set columns_n [dict get $n columns]
set columns_p [dict get $p columns]

# Sources to the rails
twindle::rail_tie [list contact [dict get [lindex $columns_n 0] contact] rail VGND]
foreach index {0 2} {
    twindle::rail_tie [list contact [dict get [lindex $columns_p $index] contact] rail VPWR]
}

# Y runs low over the stack to the middle column, then up to the pfets'
# drain. Its rise crosses the met2 column at 0.69 um and keeps li.3 from A
# up to the drain contact, which sits 30 nm further right than the nfets'
# pitch would put it.
lassign [dict get [lindex $columns_n 2] li] - - nx2 ny2
lassign [dict get [lindex $columns_p 1] li] - - - py2
twindle::wire [list box [list 0.6 [expr {$ny2 - 0.17}] $nx2 $ny2]]
set output [dict get [twindle::wire [list box [list 0.6 [expr {$ny2 - 0.17}] 0.77 $py2]]] box]

# Each input covers its gate contact and an mcon on a met2 column (1.15 and
# 0.23 um), on the tracks at 0.85 and 1.19 um
twindle::pin {name A layer li1 box {1.065 0.765 1.255 1.275} direction input}
twindle::pin {name B layer li1 box {0.145 0.765 0.345 1.275} direction input}
twindle::pin [dict create name Y layer li1 box $output direction output]
