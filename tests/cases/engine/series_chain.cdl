* ----------------------------------------------------------------------------
* series_chain.cdl  Three-input NAND: gate, junction, gate, junction, gate
* ----------------------------------------------------------------------------
.SUBCKT series_chain A B C VGND VNB VPB VPWR Y
*.PININFO A:I B:I C:I VGND:I VNB:I VPB:I VPWR:I Y:O
* The n stack's two junctions reach nothing else, so both are left
* uncontacted and the middle gate's pad must keep poly.2 from both
* neighbours 0.36 um away (design review, R29).
XMN0 Y  A n1   VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
XMN1 n1 B n2   VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
XMN2 n2 C VGND VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
XMP0 Y  A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMP1 Y  B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMP2 Y  C VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
.ENDS
