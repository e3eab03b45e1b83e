v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Junction areas follow the cell's diffusion columns: 0.265 um at an end, half of a shared column's width.} -400 -480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M1
ad=0.1113
pd=1.37
as=0.106
ps=0.925
W=0.42
L=0.25
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l1 lab=clk_n}
C {lab_pin.sym} -20 200 0 0 {name=l2 lab=CLK}
C {lab_pin.sym} 20 230 0 0 {name=l3 lab=VGND}
C {lab_pin.sym} 20 200 0 0 {name=l4 lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=M2
ad=0.1113
pd=1.37
as=0.0903
ps=0.85
W=0.42
L=0.25
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 220 170 0 0 {name=l5 lab=clk_p}
C {lab_pin.sym} 180 200 0 0 {name=l6 lab=clk_n}
C {lab_pin.sym} 220 230 0 0 {name=l7 lab=VGND}
C {lab_pin.sym} 220 200 0 0 {name=l8 lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=M3
ad=0.0588
pd=0.7
as=0.0903
ps=0.85
W=0.42
L=0.25
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 420 170 0 0 {name=l9 lab=data_n}
C {lab_pin.sym} 380 200 0 0 {name=l10 lab=D}
C {lab_pin.sym} 420 230 0 0 {name=l11 lab=VGND}
C {lab_pin.sym} 420 200 0 0 {name=l12 lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=M4
ad=0.06195
pd=0.715
as=0.0588
ps=0.7
W=0.42
L=0.25
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 620 170 0 0 {name=l13 lab=master}
C {lab_pin.sym} 580 200 0 0 {name=l14 lab=clk_n}
C {lab_pin.sym} 620 230 0 0 {name=l15 lab=data_n}
C {lab_pin.sym} 620 200 0 0 {name=l16 lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 800 200 0 0 {name=M5
ad=0.1911
pd=1.33
as=0.06195
ps=0.715
W=0.42
L=0.25
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 820 170 0 0 {name=l17 lab=master_low}
C {lab_pin.sym} 780 200 0 0 {name=l18 lab=clk_p}
C {lab_pin.sym} 820 230 0 0 {name=l19 lab=master}
C {lab_pin.sym} 820 200 0 0 {name=l20 lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 1000 200 0 0 {name=M6
ad=0.1911
pd=1.33
as=0.0903
ps=0.85
W=0.42
L=0.25
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1020 170 0 0 {name=l21 lab=master_low}
C {lab_pin.sym} 980 200 0 0 {name=l22 lab=master_n}
C {lab_pin.sym} 1020 230 0 0 {name=l23 lab=VGND}
C {lab_pin.sym} 1020 200 0 0 {name=l24 lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 1200 200 0 0 {name=M7
ad=0.0588
pd=0.7
as=0.0903
ps=0.85
W=0.42
L=0.25
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1220 170 0 0 {name=l25 lab=master_n}
C {lab_pin.sym} 1180 200 0 0 {name=l26 lab=master}
C {lab_pin.sym} 1220 230 0 0 {name=l27 lab=VGND}
C {lab_pin.sym} 1220 200 0 0 {name=l28 lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 1400 200 0 0 {name=M8
ad=0.06195
pd=0.715
as=0.0588
ps=0.7
W=0.42
L=0.25
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1420 170 0 0 {name=l29 lab=slave}
C {lab_pin.sym} 1380 200 0 0 {name=l30 lab=clk_p}
C {lab_pin.sym} 1420 230 0 0 {name=l31 lab=master_n}
C {lab_pin.sym} 1420 200 0 0 {name=l32 lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 1600 200 0 0 {name=M9
ad=0.1911
pd=1.33
as=0.06195
ps=0.715
W=0.42
L=0.25
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1620 170 0 0 {name=l33 lab=slave_low}
C {lab_pin.sym} 1580 200 0 0 {name=l34 lab=clk_n}
C {lab_pin.sym} 1620 230 0 0 {name=l35 lab=slave}
C {lab_pin.sym} 1620 200 0 0 {name=l36 lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 1800 200 0 0 {name=M10
ad=0.1911
pd=1.33
as=0.0903
ps=0.85
W=0.42
L=0.25
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1820 170 0 0 {name=l37 lab=slave_low}
C {lab_pin.sym} 1780 200 0 0 {name=l38 lab=slave_n}
C {lab_pin.sym} 1820 230 0 0 {name=l39 lab=VGND}
C {lab_pin.sym} 1820 200 0 0 {name=l40 lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 2000 200 0 0 {name=M11
ad=0.1113
pd=1.37
as=0.0903
ps=0.85
W=0.42
L=0.25
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 2020 170 0 0 {name=l41 lab=slave_n}
C {lab_pin.sym} 1980 200 0 0 {name=l42 lab=slave}
C {lab_pin.sym} 2020 230 0 0 {name=l43 lab=VGND}
C {lab_pin.sym} 2020 200 0 0 {name=l44 lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 2200 200 0 0 {name=M12
ad=0.1113
pd=1.37
as=0.106
ps=0.925
W=0.42
L=0.25
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 2220 170 0 0 {name=l45 lab=Q}
C {lab_pin.sym} 2180 200 0 0 {name=l46 lab=slave_n}
C {lab_pin.sym} 2220 230 0 0 {name=l47 lab=VGND}
C {lab_pin.sym} 2220 200 0 0 {name=l48 lab=VNB}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M13
ad=0.1113
pd=1.37
as=0.106
ps=0.925
W=0.42
L=0.25
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l49 lab=VPWR}
C {lab_pin.sym} -20 0 0 0 {name=l50 lab=CLK}
C {lab_pin.sym} 20 30 0 0 {name=l51 lab=clk_n}
C {lab_pin.sym} 20 0 0 0 {name=l52 lab=VPB}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=M14
ad=0.1113
pd=1.37
as=0.0903
ps=0.85
W=0.42
L=0.25
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l53 lab=VPWR}
C {lab_pin.sym} 180 0 0 0 {name=l54 lab=clk_n}
C {lab_pin.sym} 220 30 0 0 {name=l55 lab=clk_p}
C {lab_pin.sym} 220 0 0 0 {name=l56 lab=VPB}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=M15
ad=0.1732
pd=1.245
as=0.0903
ps=0.85
W=0.42
L=0.25
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l57 lab=VPWR}
C {lab_pin.sym} 380 0 0 0 {name=l58 lab=D}
C {lab_pin.sym} 420 30 0 0 {name=l59 lab=data_n}
C {lab_pin.sym} 420 0 0 0 {name=l60 lab=VPB}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=M16
ad=0.0903
pd=0.85
as=0.1732
ps=1.245
W=0.42
L=0.25
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l61 lab=data_n}
C {lab_pin.sym} 580 0 0 0 {name=l62 lab=clk_p}
C {lab_pin.sym} 620 30 0 0 {name=l63 lab=master}
C {lab_pin.sym} 620 0 0 0 {name=l64 lab=VPB}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=M17
ad=0.0483
pd=0.65
as=0.0903
ps=0.85
W=0.42
L=0.25
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l65 lab=master}
C {lab_pin.sym} 780 0 0 0 {name=l66 lab=clk_n}
C {lab_pin.sym} 820 30 0 0 {name=l67 lab=master_high}
C {lab_pin.sym} 820 0 0 0 {name=l68 lab=VPB}
C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=M18
ad=0.0483
pd=0.65
as=0.0903
ps=0.85
W=0.42
L=0.25
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=l69 lab=VPWR}
C {lab_pin.sym} 980 0 0 0 {name=l70 lab=master_n}
C {lab_pin.sym} 1020 30 0 0 {name=l71 lab=master_high}
C {lab_pin.sym} 1020 0 0 0 {name=l72 lab=VPB}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=M19
ad=0.1732
pd=1.245
as=0.0903
ps=0.85
W=0.42
L=0.25
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l73 lab=VPWR}
C {lab_pin.sym} 1180 0 0 0 {name=l74 lab=master}
C {lab_pin.sym} 1220 30 0 0 {name=l75 lab=master_n}
C {lab_pin.sym} 1220 0 0 0 {name=l76 lab=VPB}
C {sky130_fd_pr/pfet_01v8.sym} 1400 0 0 0 {name=M20
ad=0.0903
pd=0.85
as=0.1732
ps=1.245
W=0.42
L=0.25
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 0 {name=l77 lab=master_n}
C {lab_pin.sym} 1380 0 0 0 {name=l78 lab=clk_n}
C {lab_pin.sym} 1420 30 0 0 {name=l79 lab=slave}
C {lab_pin.sym} 1420 0 0 0 {name=l80 lab=VPB}
C {sky130_fd_pr/pfet_01v8.sym} 1600 0 0 0 {name=M21
ad=0.0483
pd=0.65
as=0.0903
ps=0.85
W=0.42
L=0.25
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l81 lab=slave}
C {lab_pin.sym} 1580 0 0 0 {name=l82 lab=clk_p}
C {lab_pin.sym} 1620 30 0 0 {name=l83 lab=slave_high}
C {lab_pin.sym} 1620 0 0 0 {name=l84 lab=VPB}
C {sky130_fd_pr/pfet_01v8.sym} 1800 0 0 0 {name=M22
ad=0.0483
pd=0.65
as=0.0903
ps=0.85
W=0.42
L=0.25
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 0 {name=l85 lab=VPWR}
C {lab_pin.sym} 1780 0 0 0 {name=l86 lab=slave_n}
C {lab_pin.sym} 1820 30 0 0 {name=l87 lab=slave_high}
C {lab_pin.sym} 1820 0 0 0 {name=l88 lab=VPB}
C {sky130_fd_pr/pfet_01v8.sym} 2000 0 0 0 {name=M23
ad=0.1113
pd=1.37
as=0.0903
ps=0.85
W=0.42
L=0.25
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 0 {name=l89 lab=VPWR}
C {lab_pin.sym} 1980 0 0 0 {name=l90 lab=slave}
C {lab_pin.sym} 2020 30 0 0 {name=l91 lab=slave_n}
C {lab_pin.sym} 2020 0 0 0 {name=l92 lab=VPB}
C {sky130_fd_pr/pfet_01v8.sym} 2200 0 0 0 {name=M24
ad=0.1113
pd=1.37
as=0.106
ps=0.925
W=0.42
L=0.25
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 2220 -30 0 0 {name=l93 lab=VPWR}
C {lab_pin.sym} 2180 0 0 0 {name=l94 lab=slave_n}
C {lab_pin.sym} 2220 30 0 0 {name=l95 lab=Q}
C {lab_pin.sym} 2220 0 0 0 {name=l96 lab=VPB}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=CLK}
C {ipin.sym} -400 -360 0 0 {name=p2 lab=D}
C {iopin.sym} -400 -320 0 0 {name=p3 lab=VGND}
C {iopin.sym} -400 -280 0 0 {name=p4 lab=VNB}
C {iopin.sym} -400 -240 0 0 {name=p5 lab=VPB}
C {iopin.sym} -400 -200 0 0 {name=p6 lab=VPWR}
C {opin.sym} -400 -160 0 0 {name=p7 lab=Q}
