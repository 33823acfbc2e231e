* ports of ha_fa_axa3_1 as the extraction writes them, for deck tests
.subckt ha_fa_axa3_1 A B CIN VGND VNB VPB VPWR COUT SUM
X4 A x COUT VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X5 CIN x COUT VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
.ends ha_fa_axa3_1
