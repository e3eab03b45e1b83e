[library]
cells = ["twindle__inv_1", "twindle__buf_1", "twindle__nand2_1", "twindle__nor2_1", "twindle__dff_1",
         "twindle__tap_1", "twindle__fill_1"]
