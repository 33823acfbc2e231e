* ----------------------------------------------------------------------------
* transmission_gate.cdl  Transmission gate in one split gate column
* ----------------------------------------------------------------------------
.SUBCKT transmission_gate A EN EN_B VGND VNB VPB VPWR Y
*.PININFO A:I EN:I EN_B:I VGND:I VNB:I VPB:I VPWR:I Y:O
XMN0 Y EN   A VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
XMP0 Y EN_B A VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
.ENDS
