* ----------------------------------------------------------------------------
* series_stack.cdl  Two-input NAND whose series junction has no contact
* ----------------------------------------------------------------------------
.SUBCKT series_stack A B VGND VNB VPB VPWR Y
*.PININFO A:I B:I VGND:I VNB:I VPB:I VPWR:I Y:O
XMN0 Y  A n1   VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
XMN1 n1 B VGND VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
XMP0 Y  A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMP1 Y  B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
.ENDS
