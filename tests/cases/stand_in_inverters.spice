* Stand-ins for a cell in min_supply's chains: an inverter whose output is
* stuck at VGND, so its chains never hold, and an ideal one

.subckt stuck_inv_1 A VGND VNB VPB VPWR Y
Rin A VGND 1g
Rout Y VGND 1k
.ends

.subckt ideal_inv_1 A VGND VNB VPB VPWR Y
Bout Y VGND V = v(A, VGND) < v(VPWR, VGND) / 2 ? v(VPWR, VGND) : 0
.ends
