v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Junction areas follow the row's diffusion columns: 0.265 um at an end, half of a shared 0.28 um column.} -400 -480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M1
ad=0.1113
pd=1.37
as=0.0588
ps=0.7
W=0.42
L=0.25
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l1 lab=Y}
C {lab_pin.sym} -20 200 0 0 {name=l2 lab=A}
C {lab_pin.sym} 20 230 0 0 {name=l3 lab=m}
C {lab_pin.sym} 20 200 0 0 {name=l4 lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=M2
ad=0.0588
pd=0.7
as=0.1113
ps=1.37
W=0.42
L=0.25
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l5 lab=m}
C {lab_pin.sym} -20 400 0 0 {name=l6 lab=B}
C {lab_pin.sym} 20 430 0 0 {name=l7 lab=VGND}
C {lab_pin.sym} 20 400 0 0 {name=l8 lab=VNB}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M3
ad=0.0588
pd=0.7
as=0.1113
ps=1.37
W=0.42
L=0.28
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l9 lab=VPWR}
C {lab_pin.sym} -20 0 0 0 {name=l10 lab=A}
C {lab_pin.sym} 20 30 0 0 {name=l11 lab=Y}
C {lab_pin.sym} 20 0 0 0 {name=l12 lab=VPB}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=M4
ad=0.0588
pd=0.7
as=0.1113
ps=1.37
W=0.42
L=0.28
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l13 lab=VPWR}
C {lab_pin.sym} 180 0 0 0 {name=l14 lab=B}
C {lab_pin.sym} 220 30 0 0 {name=l15 lab=Y}
C {lab_pin.sym} 220 0 0 0 {name=l16 lab=VPB}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=A}
C {ipin.sym} -400 -360 0 0 {name=p2 lab=B}
C {iopin.sym} -400 -320 0 0 {name=p3 lab=VGND}
C {iopin.sym} -400 -280 0 0 {name=p4 lab=VNB}
C {iopin.sym} -400 -240 0 0 {name=p5 lab=VPB}
C {iopin.sym} -400 -200 0 0 {name=p6 lab=VPWR}
C {opin.sym} -400 -160 0 0 {name=p7 lab=Y}
