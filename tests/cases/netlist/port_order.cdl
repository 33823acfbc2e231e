* ----------------------------------------------------------------------------
* port_order.cdl  Inverter with supplies listed first
* ----------------------------------------------------------------------------
.SUBCKT port_order VGND VNB VPB VPWR A Y
*.PININFO A:I VGND:I VNB:I VPB:I VPWR:I Y:O
XMN0 Y A VGND VNB sky130_fd_pr__nfet_01v8     w=0.65 l=0.15
XMP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.97 l=0.15
.ENDS
