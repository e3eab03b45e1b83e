v {xschem version=3.4.5 file_version=1.2
* Written by tcl/views/symbol.tcl from the cell table in tcl/cells.tcl; do not edit
}
G {}
K {type=primitive
format="@name @VGND @VPWR @prefix\\\\tap_1"
template="name=x1 VGND=VGND VPWR=VPWR prefix=twindle__ "
extra="VGND VPWR prefix"
verilogprefix=twindle__
highlight=true
}
V {}
S {}
E {}
L 4 -70 -10 70 -10 {}
L 4 -70 10 70 10 {}
L 4 -70 -10 -70 10 {}
L 4 70 -10 70 10 {}
T {@symname} 0 -6 0 0 0.3 0.3 {hcenter=true}
T {@name} 75 -22 0 0 0.2 0.2 {}
