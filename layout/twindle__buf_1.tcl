# twindle__buf_1: two inverter stages sharing their sources, on four sites

twindle::row_cell {name twindle__buf_1 sites 4}

# Columns: n1 (first stage drain), the shared source, X. The source column is
# wide enough for both gate contacts, one against each gate, to sit over it
# with poly.2 between their pads.
set source {li h width 0.65}
set n [twindle::mos [dict create device nfet_01v8 w 0.42 l 0.15 nf 2 x 0.135 y 0.235 row 1 gate top \
    groups {a n1} gate_x {a 0.415 n1 0.895} \
    columns [list {bottom 0.1} $source {bottom 0.1}]]]
set p [twindle::mos [dict create device pfet_01v8 w 0.55 l 0.15 nf 2 x 0.135 y 1.25 row 1 gate none \
    endcap_bottom 0.155 columns [list {top 0.1} {li h width 0.65 bottom 0.195} {top 0.1}]]]
set columns_n [dict get $n columns]
set columns_p [dict get $p columns]

# Shared sources to the rails
twindle::rail_tie [list contact [dict get [lindex $columns_n 1] contact] rail VGND]
twindle::rail_tie [list contact [dict get [lindex $columns_p 1] contact] rail VPWR]

# Drain columns through the gate-contact band
foreach index {0 2} {
    lassign [dict get [lindex $columns_n $index] li] x1 y1
    lassign [dict get [lindex $columns_p $index] li] - - x2 y2
    set drain($index) [dict get [twindle::wire [list box [list $x1 $y1 $x2 $y2]]] box]
}

# n1 reaches the second gate on metal1, up from both contacts and across
# above A. The mcons sit in tall boxes so that their metal1 grows along y and
# not toward A, and the crossing keeps met1.2 from A's landing at 1.19 um.
lassign $drain(0) x1 - x2 -
set left [twindle::via_stack [list box [list $x1 0.8 $x2 1.06]]]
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
twindle::pin {name A layer li1 box {0.55 0.765 0.775 1.275} direction input}
lassign $drain(2) x1 y1 - y2
twindle::pin [dict create name X layer li1 box [list $x1 $y1 1.66 $y2] direction output]
