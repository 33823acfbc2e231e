# ----------------------------------------------------------------------------
# reduced_garbled.toml  NAND with an arc with a level that is no bit
# ----------------------------------------------------------------------------

[ha_inv_1]
kit     = "sky130_fd_sc_hd__inv_1"
inputs  = ["A"]
outputs = ["Y"]
rows    = ["0 1", "1 0"]

[ha_nand2_1]
kit     = "sky130_fd_sc_hd__nand2_1"
inputs  = ["A", "B"]
outputs = ["Y"]
rows    = ["00 1",
           "01 1",
           "10 1",
           "11 0"]
reduced = ["A Y B=2"]
