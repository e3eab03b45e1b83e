v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {lab_pin.sym} 20 170 0 0 {name=l1 lab=Y}
