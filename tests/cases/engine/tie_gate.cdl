* ----------------------------------------------------------------------------
* tie_gate.cdl  A gate on a supply, which the engine cannot route
* ----------------------------------------------------------------------------
.SUBCKT tie_gate A VGND VNB VPB VPWR Y
*.PININFO A:I VGND:I VNB:I VPB:I VPWR:I Y:O
XMN0 Y VPWR VGND VNB sky130_fd_pr__nfet_01v8     w=0.52 l=0.15
XMP0 Y A    VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
.ENDS
