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
as=0.1113
ps=1.37
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l25 lab=LO}
C {lab_pin.sym} -20 200 0 0 {name=l26 lab=y}
C {lab_pin.sym} 20 230 0 0 {name=l27 lab=VGND}
C {lab_pin.sym} 20 200 0 0 {name=l28 lab=VNB}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M2
ad=0.1113
pd=1.37
as=0.1113
ps=1.37
W=0.42
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l29 lab=VPWR}
C {lab_pin.sym} -20 0 0 0 {name=l30 lab=LO}
C {lab_pin.sym} 20 30 0 0 {name=l31 lab=y}
C {lab_pin.sym} 20 0 0 0 {name=l32 lab=VPB}
C {opin.sym} -400 -400 0 0 {name=p1 lab=LO}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=VGND}
C {iopin.sym} -400 -320 0 0 {name=p3 lab=VNB}
C {iopin.sym} -400 -280 0 0 {name=p4 lab=VPB}
C {iopin.sym} -400 -240 0 0 {name=p5 lab=VPWR}
