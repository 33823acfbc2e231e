* ----------------------------------------------------------------------------
* folded_inverter.cdl  Inverter with a 1.0 um pfet that folds into two fingers
* ----------------------------------------------------------------------------
.SUBCKT folded_inverter A VGND VNB VPB VPWR Y
*.PININFO A:I VGND:I VNB:I VPB:I VPWR:I Y:O
XMN0 Y A VGND VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
XMP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
.ENDS
