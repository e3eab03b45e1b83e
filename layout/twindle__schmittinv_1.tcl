# twindle__schmittinv_1: six-transistor Schmitt trigger on seven sites

source [file join [file dirname [info script]] schmitt.tcl]

twindle::row_cell {name twindle__schmittinv_1 sites 7}
set stage [draw_schmitt_stage]

# A covers its gate contact and an mcon on the met2 column at 0.23 um, on the
# tracks at 0.85 and 1.19 um. It reaches left of the contact, because only
# there does a landing keep met1.2 from the VGND drop.
twindle::pin {name A layer li1 box {0.115 0.765 0.365 1.275} direction input}
twindle::pin [dict create name Y layer li1 box [dict get $stage output] direction output]
