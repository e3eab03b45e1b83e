* run at tt, 0.4 V, 25 C
.param MC_MM_SWITCH=1
.param MC_PR_SWITCH=0
.param mismatch_factor=1
.include continuous/models_fet.spice
.option seed=7 gmin=1e-15 abstol=1e-15
.temp 25
.param vdd=0.4
.include cells.spice
.subckt twindle__inv_1_sch A VGND VNB VPB VPWR Y
XM1 Y A VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
XM2 Y A VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.55
.ends
Vsup vdd 0 {vdd}
Xinv_1_x_low_1 0 0 0 vdd vdd inv_1_x_low_1 twindle__inv_1
Xinv_1_x_low_2 inv_1_x_low_1 0 0 vdd vdd inv_1_x_low_2 twindle__inv_1
.control
op
print v(inv_1_x_low_1)
.endc
.param vdd=0.4
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param mismatch_factor=1
.end
