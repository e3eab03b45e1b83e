[library]
cells = ["twindle__inv_1", "twindle__buf_1", "twindle__nand2_1", "twindle__nor2_1", "twindle__schmittinv_1", "twindle__schmittbuf_1", "twindle__tiehi_1", "twindle__tielo_1", "twindle__tap_1", "twindle__fill_1", "twindle__xor2_1", "twindle__dff_1"]

[[cell]]
name = "twindle__inv_1"
ports = "A VGND VNB VPB VPWR Y"

[[cell]]
name = "twindle__buf_1"
ports = "A VGND VNB VPB VPWR X"

[[cell]]
name = "twindle__nand2_1"
ports = "A B VGND VNB VPB VPWR Y"

[[cell]]
name = "twindle__nor2_1"
ports = "A B VGND VNB VPB VPWR Y"

[[cell]]
name = "twindle__schmittinv_1"
ports = "A VGND VNB VPB VPWR Y"

[[cell]]
name = "twindle__schmittbuf_1"
ports = "A VGND VNB VPB VPWR X"

[[cell]]
name = "twindle__tiehi_1"
ports = "HI VGND VNB VPB VPWR"

[[cell]]
name = "twindle__tielo_1"
ports = "LO VGND VNB VPB VPWR"

[[cell]]
name = "twindle__tap_1"
ports = "VGND VPWR"

[[cell]]
name = "twindle__fill_1"
ports = "VGND VNB VPB VPWR"

[[cell]]
name = "twindle__dff_1"
ports = "CLK D VGND VNB VPB VPWR Q"

[[cell]]
name = "twindle__xor2_1"
ports = "A B VGND VNB VPB VPWR X"
