v {xschem version=3.4.5 file_version=1.2
* Written by tcl/views/symbol.tcl from the cell table in tcl/cells.tcl; do not edit
}
G {}
K {type=primitive
format="@name @@CLK @@D @VGND @VNB @VPB @VPWR @@Q @prefix\\\\dff_1"
template="name=x1 VGND=VGND VNB=VNB VPB=VPB VPWR=VPWR prefix=twindle__ "
extra="VGND VNB VPB VPWR prefix"
verilogprefix=twindle__
highlight=true
}
V {}
S {}
E {}
L 4 -40 -50 40 -50 {}
L 4 -40 50 40 50 {}
L 4 -40 -50 -40 50 {}
L 4 40 -50 40 50 {}
L 4 -60 -20 -40 -20 {}
B 5 -62.5 -22.5 -57.5 -17.5 {name=CLK dir=in}
T {CLK} -35 -34 0 0 0.2 0.2 {}
L 4 -60 20 -40 20 {}
B 5 -62.5 17.5 -57.5 22.5 {name=D dir=in}
T {D} -35 6 0 0 0.2 0.2 {}
L 4 40 0 60 0 {}
B 5 57.5 -2.5 62.5 2.5 {name=Q dir=out}
T {Q} 35 -14 0 1 0.2 0.2 {}
T {@symname} 0 -70 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 55 0 0 0.2 0.2 {hcenter=true}
