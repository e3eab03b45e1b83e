* Stand-in threshold-adjustable Schmitt inverter for the characteriser's tests:
* the six-device Schmitt inverter, a second nfet feedback leg switched in by
* TU, and a second lower pfet switched out by TD

.subckt twindle__schmittinvadj_1 A TD TU VGND VNB VPB VPWR Y
* input stack
XP1 pm A VPWR VPB sky130_fd_pr__pfet_01v8 W=0.55 L=0.25 ad=0.1458 as=0.1458 pd=1.63 ps=1.63
XP2 Y A pm VPB sky130_fd_pr__pfet_01v8 W=0.55 L=0.25 ad=0.1458 as=0.1458 pd=1.63 ps=1.63
XN2 Y A nm VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.25 ad=0.1113 as=0.1113 pd=1.37 ps=1.37
XN1 nm A VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.25 ad=0.1113 as=0.1113 pd=1.37 ps=1.37

* feedback
XN3 VPWR Y nm VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.25 ad=0.1113 as=0.1113 pd=1.37 ps=1.37
XP3 VGND Y pm VPB sky130_fd_pr__pfet_01v8 W=0.55 L=0.25 ad=0.1458 as=0.1458 pd=1.63 ps=1.63

* TU high adds nfet feedback and raises the upper threshold
XN4 VPWR Y na VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.25 ad=0.1113 as=0.1113 pd=1.37 ps=1.37
XN5 na TU nm VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.25 ad=0.1113 as=0.1113 pd=1.37 ps=1.37

* TD high takes a lower pfet out and lowers the lower threshold
XP4 pa A pm VPB sky130_fd_pr__pfet_01v8 W=0.55 L=0.25 ad=0.1458 as=0.1458 pd=1.63 ps=1.63
XP5 Y TD pa VPB sky130_fd_pr__pfet_01v8 W=0.55 L=0.25 ad=0.1458 as=0.1458 pd=1.63 ps=1.63

* wiring
C1 pm VGND 0.2f
C2 nm VGND 0.2f
C3 na VGND 0.1f
C4 pa VGND 0.1f
C5 Y VGND 0.3f
.ends
