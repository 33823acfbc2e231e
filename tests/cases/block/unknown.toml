# A cell list with a name that has no schematic
[library]
cells = ["ha_inv_1", "ha_inv_7", "ha_fa_bxfa_1"]
