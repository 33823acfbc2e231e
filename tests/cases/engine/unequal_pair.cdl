* ----------------------------------------------------------------------------
* unequal_pair.cdl  Two n devices of unequal width on one net
* ----------------------------------------------------------------------------
.SUBCKT unequal_pair A B VGND VNB VPB VPWR Y
*.PININFO A:I B:I VGND:I VNB:I VPB:I VPWR:I Y:O
XMN0 VGND A x VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN1 x    B Y VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ENDS
