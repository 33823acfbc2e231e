* ----------------------------------------------------------------------------
* buffer.cdl  One buffer, narrower at its floor than it routes
* ----------------------------------------------------------------------------
.SUBCKT buffer A VGND VNB VPB VPWR X
*.PININFO A:I VGND:I VNB:I VPB:I VPWR:I X:O
XMN0 an A  VGND VNB sky130_fd_pr__nfet_01v8     w=0.52 l=0.15
XMP0 an A  VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
XMN1 X  an VGND VNB sky130_fd_pr__nfet_01v8     w=0.52 l=0.15
XMP1 X  an VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
.ENDS
