* ha_fa_bxfa_1 with its CIN port missing, for deck tests
.subckt ha_fa_bxfa_1 A B VGND VNB VPB VPWR COUT SUM
.ends ha_fa_bxfa_1
