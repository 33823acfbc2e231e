* ports of ha_fa_bxfa_1 as the extraction writes them, for deck tests
.subckt ha_fa_bxfa_1 A B CIN VGND VNB VPB VPWR COUT SUM
.ends ha_fa_bxfa_1
