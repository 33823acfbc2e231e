* ----------------------------------------------------------------------------
* pfet_to_ground.cdl  A pfet whose source is VGND
* ----------------------------------------------------------------------------
.SUBCKT pfet_to_ground A B VGND VNB VPB VPWR Y
*.PININFO A:I B:I VGND:I VNB:I VPB:I VPWR:I Y:O
XMN0 Y A B    VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
XMP0 Y A VGND VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
.ENDS
