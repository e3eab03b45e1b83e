v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Test case: nand2_1, tielo_1 and tap_1 placed from their symbols, supplies given as instance attributes} -200 -200 0 0 0.2 0.2 {}
C {twindle__nand2_1.sym} 0 0 0 0 {name=x1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=twindle__}
C {ipin.sym} -60 -20 0 0 {name=p1 lab=in_a}
C {ipin.sym} -60 20 0 0 {name=p2 lab=in_b}
C {lab_pin.sym} 60 0 0 1 {name=l3 lab=out}
C {twindle__tielo_1.sym} 0 200 0 0 {name=x2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=twindle__}
C {lab_pin.sym} 60 200 0 1 {name=l4 lab=low}
C {twindle__tap_1.sym} 0 300 0 0 {name=x3 VGND=vss VPWR=vdd prefix=twindle__}
