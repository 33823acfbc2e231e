* ----------------------------------------------------------------------------
* four_gate_strip.cdl  Four gates in one strip per row
* ----------------------------------------------------------------------------
.SUBCKT four_gate_strip A B C D VGND VNB VPB VPWR Y
*.PININFO A:I B:I C:I D:I VGND:I VNB:I VPB:I VPWR:I Y:O
* Every junction is contacted, so each row is one strip of four gates whose
* poly contacts must alternate between two heights.
XMN0 VGND A n1 VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
XMN1 n1   B n2 VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
XMN2 n2   C n3 VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
XMN3 n3   D Y  VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
XMP0 VPWR A p1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
XMP1 p1   B p2 VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
XMP2 p2   C p3 VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
XMP3 p3   D Y  VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
.ENDS
