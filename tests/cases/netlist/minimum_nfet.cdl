* ----------------------------------------------------------------------------
* minimum_nfet.cdl  Inverter with a minimum-width nfet
* ----------------------------------------------------------------------------
.SUBCKT minimum_nfet A VGND VNB VPB VPWR Y
*.PININFO A:I VGND:I VNB:I VPB:I VPWR:I Y:O
XMN0 Y A VGND VNB sky130_fd_pr__nfet_01v8
+ W=0.42u L=0.15u m=1
MMP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w = 0.97 l = 0.15
.ENDS
