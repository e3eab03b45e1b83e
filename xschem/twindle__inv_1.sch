v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Junction areas follow the row's diffusion columns: 0.265 um at an end, half of a shared 0.28 um column.} -400 -480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=M1
ad=0.1113
pd=1.37
as=0.1113
ps=1.37
W=0.42
L=0.25
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=M2
ad=0.1113
pd=1.37
as=0.1113
ps=1.37
W=0.42
L=0.25
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} -20 100 0 0 {name=l1 lab=A}
C {lab_pin.sym} -20 -100 0 0 {name=l2 lab=A}
C {lab_pin.sym} 20 70 0 0 {name=l3 lab=Y}
C {lab_pin.sym} 20 -70 0 0 {name=l4 lab=Y}
C {lab_pin.sym} 20 130 0 0 {name=l5 lab=VGND}
C {lab_pin.sym} 20 100 0 0 {name=l6 lab=VNB}
C {lab_pin.sym} 20 -130 0 0 {name=l7 lab=VPWR}
C {lab_pin.sym} 20 -100 0 0 {name=l8 lab=VPB}
C {ipin.sym} -200 -200 0 0 {name=p1 lab=A}
C {iopin.sym} -200 -160 0 0 {name=p2 lab=VGND}
C {iopin.sym} -200 -120 0 0 {name=p3 lab=VNB}
C {iopin.sym} -200 -80 0 0 {name=p4 lab=VPB}
C {iopin.sym} -200 -40 0 0 {name=p5 lab=VPWR}
C {opin.sym} 200 -200 0 0 {name=p6 lab=Y}
