# twindle__schmittinv_1: six-transistor Schmitt trigger on six sites

source [file join [file dirname [info script]] schmitt.tcl]

twindle::row_cell {name twindle__schmittinv_1 sites 6}
set stage [draw_schmitt_stage]

# A covers the gate contact and an mcon on the met2 column at 0.23 um, on the
# tracks at 0.85 and 1.19 um
twindle::pin {name A layer li1 box {0.145 0.765 0.345 1.275} direction input}
twindle::pin [dict create name Y layer li1 box [dict get $stage output] direction output]
