# twindle__schmittbuf_1: the Schmitt trigger of schmittinv_1 and an output inverter, on ten sites

source [file join [file dirname [info script]] schmitt.tcl]

twindle::row_cell {name twindle__schmittbuf_1 sites 10}
set stage [draw_schmitt_stage]

# Output inverter. Its gate bar runs on from the feedback pair's, so that Y
# needs no contact of its own, and X's column sits on the met2 column at 4.37 um.
set x0 3.685
set gate_x [expr {[lindex [dict get $stage feedback_n gate_contacts] 0 0] - $x0}]
set inverter_n [twindle::mos [dict create device nfet_01v8 w 0.42 l 0.25 x $x0 y 0.235 row 1 gate top gate_x $gate_x \
    columns {{li h} {bottom 0.1}}]]
set inverter_p [twindle::mos [dict create device pfet_01v8 w 0.42 l 0.25 x $x0 y 1.25 row 1 gate none \
    endcap_bottom 0.155 columns {{li h} {top 0.1}}]]
set columns_inverter_n [dict get $inverter_n columns]
set columns_inverter_p [dict get $inverter_p columns]

# Inverter sources to the rails, and X
twindle::rail_tie [list contact [dict get [lindex $columns_inverter_n 0] contact] rail VGND]
twindle::rail_tie [list contact [dict get [lindex $columns_inverter_p 0] contact] rail VPWR]
lassign [dict get [lindex $columns_inverter_n 1] li] x1 y1
lassign [dict get [lindex $columns_inverter_p 1] li] - - x2 y2
set output [dict get [twindle::wire [list box [list $x1 $y1 $x2 $y2]]] box]

# A as in schmittinv_1
twindle::pin {name A layer li1 box {0.115 0.765 0.365 1.275} direction input}
twindle::pin [dict create name X layer li1 box $output direction output]
