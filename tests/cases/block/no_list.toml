# A cell list given as one string
[library]
cells = "ha_inv_1 ha_fa_bxfa_1"
