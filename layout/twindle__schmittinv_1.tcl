# twindle__schmittinv_1: six-transistor Schmitt trigger on six sites

source [file join [file dirname [info script]] schmitt.tcl]

twindle::row_cell {name twindle__schmittinv_1 sites 6}
set stage [draw_schmitt_stage]

# A reaches the tracks at 0.85 and 1.19 um
twindle::pin {name A layer li1 box {0.095 0.765 0.435 1.275} direction input}
twindle::pin [dict create name Y layer li1 box [dict get $stage output] direction output]
