v {xschem version=3.4.5 file_version=1.2
* Written by tcl/views/symbol.tcl from the cell table in tcl/cells.tcl; do not edit
}
G {}
K {type=primitive
format="@name @@LO @VGND @VNB @VPB @VPWR @prefix\\\\tielo_1"
template="name=x1 VGND=VGND VNB=VNB VPB=VPB VPWR=VPWR prefix=twindle__ "
extra="VGND VNB VPB VPWR prefix"
verilogprefix=twindle__
highlight=true
}
V {}
S {}
E {}
L 4 -40 -30 40 -30 {}
L 4 -40 30 40 30 {}
L 4 -40 -30 -40 30 {}
L 4 40 -30 40 30 {}
L 4 40 0 60 0 {}
B 5 57.5 -2.5 62.5 2.5 {name=LO dir=out}
T {LO} 35 -14 0 1 0.2 0.2 {}
T {@symname} 0 -50 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 35 0 0 0.2 0.2 {hcenter=true}
