* Stand-ins for the threshold-adjustable Schmitt cells, schematic and extracted

* Six-device Schmitt inverter. TU high adds a second nfet feedback leg to nx,
* which raises vtp. TD high opens the select of a second pfet input leg
* beside XM5, which lowers vtm.
.subckt twindle__schmittinvadj_1_sch A TD TU VGND VNB VPB VPWR Y
XM1 nx A VGND VNB sky130_fd_pr__nfet_01v8 L=0.25 W=0.42 nf=1 ad=0.0588 as=0.1113 pd=0.7 ps=1.37 nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XM2 Y A nx VNB sky130_fd_pr__nfet_01v8 L=0.25 W=0.42 nf=1 ad=0.1113 as=0.0588 pd=1.37 ps=0.7 nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XM3 nx Y VPWR VNB sky130_fd_pr__nfet_01v8 L=0.25 W=0.42 nf=1 ad=0.0588 as=0.1113 pd=0.7 ps=1.37 nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XM4 px A VPWR VPB sky130_fd_pr__pfet_01v8 L=0.25 W=0.55 nf=1 ad=0.077 as=0.14575 pd=0.83 ps=1.63 nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XM5 Y A px VPB sky130_fd_pr__pfet_01v8 L=0.25 W=0.55 nf=1 ad=0.14575 as=0.077 pd=1.63 ps=0.83 nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XM6 px Y VGND VPB sky130_fd_pr__pfet_01v8 L=0.25 W=0.55 nf=1 ad=0.077 as=0.14575 pd=0.83 ps=1.63 nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XM7 nu Y VPWR VNB sky130_fd_pr__nfet_01v8 L=0.25 W=0.42 nf=1 ad=0.0588 as=0.1113 pd=0.7 ps=1.37 nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XM8 nx TU nu VNB sky130_fd_pr__nfet_01v8 L=0.25 W=0.42 nf=1 ad=0.0588 as=0.0588 pd=0.7 ps=0.7 nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XM9 pd A px VPB sky130_fd_pr__pfet_01v8 L=0.25 W=0.55 nf=1 ad=0.077 as=0.077 pd=0.83 ps=0.83 nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XM10 Y TD pd VPB sky130_fd_pr__pfet_01v8 L=0.25 W=0.55 nf=1 ad=0.14575 as=0.077 pd=1.63 ps=0.83 nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
.ends

.subckt twindle__schmittbufadj_1_sch A TD TU VGND VNB VPB VPWR X
Xtrigger A TD TU VGND VNB VPB VPWR Y twindle__schmittinvadj_1_sch
XM11 X Y VGND VNB sky130_fd_pr__nfet_01v8 L=0.25 W=0.42 nf=1 ad=0.1113 as=0.1113 pd=1.37 ps=1.37 nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XM12 X Y VPWR VPB sky130_fd_pr__pfet_01v8 L=0.25 W=0.42 nf=1 ad=0.1113 as=0.1113 pd=1.37 ps=1.37 nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
.ends

* The extracted stand-ins have the same devices without the schematic's
* diffusion squares, and wire capacitance on every net
.subckt twindle__schmittinvadj_1 A TD TU VGND VNB VPB VPWR Y
X0 nx A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.0588 pd=0.7 as=0.1113 ps=1.37 w=0.42 l=0.25
X1 Y A nx VNB sky130_fd_pr__nfet_01v8 ad=0.1113 pd=1.37 as=0.0588 ps=0.7 w=0.42 l=0.25
X2 nx Y VPWR VNB sky130_fd_pr__nfet_01v8 ad=0.0588 pd=0.7 as=0.1113 ps=1.37 w=0.42 l=0.25
X3 px A VPWR VPB sky130_fd_pr__pfet_01v8 ad=0.077 pd=0.83 as=0.14575 ps=1.63 w=0.55 l=0.25
X4 Y A px VPB sky130_fd_pr__pfet_01v8 ad=0.14575 pd=1.63 as=0.077 ps=0.83 w=0.55 l=0.25
X5 px Y VGND VPB sky130_fd_pr__pfet_01v8 ad=0.077 pd=0.83 as=0.14575 ps=1.63 w=0.55 l=0.25
X6 nu Y VPWR VNB sky130_fd_pr__nfet_01v8 ad=0.0588 pd=0.7 as=0.1113 ps=1.37 w=0.42 l=0.25
X7 nx TU nu VNB sky130_fd_pr__nfet_01v8 ad=0.0588 pd=0.7 as=0.0588 ps=0.7 w=0.42 l=0.25
X8 pd A px VPB sky130_fd_pr__pfet_01v8 ad=0.077 pd=0.83 as=0.077 ps=0.83 w=0.55 l=0.25
X9 Y TD pd VPB sky130_fd_pr__pfet_01v8 ad=0.14575 pd=1.63 as=0.077 ps=0.83 w=0.55 l=0.25
Cw0 A VGND 3.2e-16
Cw1 TD VGND 1.5e-16
Cw2 TU VGND 1.5e-16
Cw3 Y VGND 4.1e-16
Cw4 nx VGND 2.6e-16
Cw5 px VPWR 2.9e-16
Cw6 nu VPWR 1.1e-16
Cw7 pd VPWR 1.1e-16
Cw8 A Y 7.7e-17
.ends twindle__schmittinvadj_1

.subckt twindle__schmittbufadj_1 A TD TU VGND VNB VPB VPWR X
Xtrigger A TD TU VGND VNB VPB VPWR Y twindle__schmittinvadj_1
X10 X Y VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1113 pd=1.37 as=0.1113 ps=1.37 w=0.42 l=0.25
X11 X Y VPWR VPB sky130_fd_pr__pfet_01v8 ad=0.1113 pd=1.37 as=0.1113 ps=1.37 w=0.42 l=0.25
Cw0 X VGND 2.4e-16
.ends twindle__schmittbufadj_1
