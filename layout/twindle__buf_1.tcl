# twindle__buf_1: two inverter stages sharing their sources, on four sites

twindle::row_cell {name twindle__buf_1 sites 4}

# Columns: n1 (first stage drain), the shared source, X. Each gate contact
# sits just over its own gate, so that the gate bars keep poly.2 over a
# source column of the least width.
set n [twindle::mos {device nfet_01v8 w 0.42 l 0.25 nf 2 x 0.135 y 0.235 row 1 gate top
    groups {a n1} gate_x {a 0.36 n1 0.865}
    columns {{li h bottom 0.1} {li h} {li h bottom 0.1}}}]
set p [twindle::mos {device pfet_01v8 w 0.42 l 0.25 nf 2 x 0.135 y 1.385 row 1 gate none
    endcap_bottom 0.29 columns {{li h top 0.1} {li h} {li h top 0.1}}}]
set columns_n [dict get $n columns]
set columns_p [dict get $p columns]

# Shared sources to the rails
twindle::rail_tie [list contact [dict get [lindex $columns_n 1] contact] rail VGND]
twindle::rail_tie [list contact [dict get [lindex $columns_p 1] contact] rail VPWR]

# Drain columns through the gate-contact band. n1 runs 20 nm left of its
# contacts and X from 1.34 um, each li.3 clear of the nearer gate contact.
lassign [dict get [lindex $columns_n 0] li] - y1
lassign [dict get [lindex $columns_p 0] li] - - - y2
set n1 [dict get [twindle::wire [list box [list 0.155 $y1 0.325 $y2]]] box]
lassign [dict get [lindex $columns_n 2] li] - y1
lassign [dict get [lindex $columns_p 2] li] - - - y2
set output [list 1.34 $y1 1.66 $y2]

# n1 reaches the second gate on metal1, up from both contacts and across
# above A. The mcons sit in tall boxes so that their metal1 grows along y and
# not toward A, and the crossing keeps met1.2 from A's landing at 1.19 um.
set left [twindle::via_stack [list box [list 0.155 0.8 0.325 1.06]]]
set second [dict get [dict get $n groups] n1 gate_contacts]
lassign [lindex $second 0] gx1 - gx2 -
set right [twindle::via_stack [list box [list $gx1 0.8 $gx2 1.06]]]
lassign [dict get $left metal1] lx1 ly1 lx2 -
lassign [dict get $right metal1] rx1 - rx2 -
twindle::wire [list layer metal1 box [list $lx1 $ly1 $lx2 1.66]]
twindle::wire [list layer metal1 box [list $rx1 $ly1 $rx2 1.66]]
twindle::wire [list layer metal1 box [list $lx1 1.46 $rx2 1.66]]

# A covers its gate contact and an mcon on the met2 column at 0.69 um, on the
# tracks at 0.85 and 1.19 um. X widens past the met2 column at 1.61 um.
twindle::pin {name A layer li1 box {0.495 0.765 0.775 1.275} direction input}
twindle::pin [dict create name X layer li1 box $output direction output]
