# A cell list that names one cell twice
[library]
cells = ["ha_inv_1", "ha_fa_bxfa_1", "ha_inv_1"]
