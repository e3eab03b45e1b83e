v {xschem version=3.4.5 file_version=1.2
* Written by tcl/views/symbol.tcl from the cell table in tcl/cells.tcl; do not edit
}
G {}
K {type=primitive
format="@name @VGND @VNB @VPB @VPWR @prefix\\\\fill_1"
template="name=x1 VGND=VGND VNB=VNB VPB=VPB VPWR=VPWR prefix=twindle__ "
extra="VGND VNB VPB VPWR prefix"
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
