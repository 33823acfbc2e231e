# A cell list with a name that is no cell name
[library]
cells = ["ha_inv_1", "HA-FA-BXFA-1"]
