# Tracks and power grid, shared by the block flow and the routing benchmark

namespace eval grid {}

proc grid::tracks {} {
    make_tracks li1  -x_pitch 0.46 -x_offset 0.23 -y_pitch 0.34 -y_offset 0.17
    make_tracks met1 -x_pitch 0.34 -x_offset 0.17 -y_pitch 0.34 -y_offset 0.17
    make_tracks met2 -x_pitch 0.46 -x_offset 0.23 -y_pitch 0.46 -y_offset 0.23
    make_tracks met3 -x_pitch 0.68 -x_offset 0.34 -y_pitch 0.68 -y_offset 0.34
    make_tracks met4 -x_pitch 0.92 -x_offset 0.46 -y_pitch 0.92 -y_offset 0.46
    make_tracks met5 -x_pitch 3.40 -x_offset 1.70 -y_pitch 3.40 -y_offset 1.70
}

proc grid::power {} {
    add_global_connection -net VPWR -pin_pattern {^VPWR$} -power
    add_global_connection -net VPWR -pin_pattern {^VPB$}
    add_global_connection -net VGND -pin_pattern {^VGND$} -ground
    add_global_connection -net VGND -pin_pattern {^VNB$}
    global_connect
    set_voltage_domain -power VPWR -ground VGND
    define_pdn_grid -name core -pins met4
    add_pdn_stripe -grid core -layer met1 -width 0.48 -followpins
    add_pdn_stripe -grid core -layer met4 -width 1.6 -pitch 13.8 -offset 6.9
    add_pdn_connect -grid core -layers {met1 met4}
    pdngen
}
