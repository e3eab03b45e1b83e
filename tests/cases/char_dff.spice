* Stand-in flip-flop for the characteriser's tests: transmission-gate master and
* slave with clocked feedback, clock and its complement made inside, D and Q
* through inverters, every device 0.42/0.25 um

.subckt twindle__dff_1 CLK D VGND VNB VPB VPWR Q
* clocks
XN1 clkn CLK VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.25 ad=0.1113 as=0.1113 pd=1.37 ps=1.37
XP1 clkn CLK VPWR VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.25 ad=0.1113 as=0.1113 pd=1.37 ps=1.37
XN2 clkp clkn VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.25 ad=0.1113 as=0.1113 pd=1.37 ps=1.37
XP2 clkp clkn VPWR VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.25 ad=0.1113 as=0.1113 pd=1.37 ps=1.37

* data in
XN3 dn D VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.25 ad=0.1113 as=0.1113 pd=1.37 ps=1.37
XP3 dn D VPWR VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.25 ad=0.1113 as=0.1113 pd=1.37 ps=1.37

* master, open while CLK is low
XN4 dn clkn m VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.25 ad=0.1113 as=0.1113 pd=1.37 ps=1.37
XP4 dn clkp m VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.25 ad=0.1113 as=0.1113 pd=1.37 ps=1.37
XN5 mb m VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.25 ad=0.1113 as=0.1113 pd=1.37 ps=1.37
XP5 mb m VPWR VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.25 ad=0.1113 as=0.1113 pd=1.37 ps=1.37
XN6 m clkp mn1 VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.25 ad=0.1113 as=0.1113 pd=1.37 ps=1.37
XN7 mn1 mb VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.25 ad=0.1113 as=0.1113 pd=1.37 ps=1.37
XP6 m clkn mp1 VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.25 ad=0.1113 as=0.1113 pd=1.37 ps=1.37
XP7 mp1 mb VPWR VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.25 ad=0.1113 as=0.1113 pd=1.37 ps=1.37

* slave, open while CLK is high
XN8 m clkp s VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.25 ad=0.1113 as=0.1113 pd=1.37 ps=1.37
XP8 m clkn s VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.25 ad=0.1113 as=0.1113 pd=1.37 ps=1.37
XN9 sb s VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.25 ad=0.1113 as=0.1113 pd=1.37 ps=1.37
XP9 sb s VPWR VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.25 ad=0.1113 as=0.1113 pd=1.37 ps=1.37
XN10 s clkn sn1 VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.25 ad=0.1113 as=0.1113 pd=1.37 ps=1.37
XN11 sn1 sb VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.25 ad=0.1113 as=0.1113 pd=1.37 ps=1.37
XP10 s clkp sp1 VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.25 ad=0.1113 as=0.1113 pd=1.37 ps=1.37
XP11 sp1 sb VPWR VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.25 ad=0.1113 as=0.1113 pd=1.37 ps=1.37

* Q out
XN12 Q s VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.25 ad=0.1113 as=0.1113 pd=1.37 ps=1.37
XP12 Q s VPWR VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.25 ad=0.1113 as=0.1113 pd=1.37 ps=1.37

* wiring
C1 clkn VGND 0.4f
C2 clkp VGND 0.6f
C3 m VGND 0.3f
C4 s VGND 0.3f
C5 Q VGND 0.2f
.ends
