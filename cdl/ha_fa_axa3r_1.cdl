* ----------------------------------------------------------------------------
* ha_fa_axa3r_1.cdl  AXA3 with its XNOR restored, drive strength 1
* ----------------------------------------------------------------------------
.SUBCKT ha_fa_axa3r_1 A B CIN VGND VNB VPB VPWR COUT SUM
*.PININFO A:I B:I CIN:I VGND:I VNB:I VPB:I VPWR:I COUT:O SUM:O
* SUM = CIN & !(A ^ B) and COUT = x ? A : CIN, with x = !(A ^ B).
* The study's eight devices gate the output legs with the nfet-passed XNOR
* high (about 1.2 V at 11), and the schematic swing bench then put the SUM
* high at 111 below its low (0.40 V against 0.76 V at ss_100C_1v60). So x is
* restored by a keeper, its complement by an inverter, and every output leg
* is a transmission gate: 11 core devices and 3 for the restoring, 14 in all.

* XNOR of A and B, with the keeper that lifts the nfet-passed high to VPWR
XMP0 VPWR A  p1   VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
XMP1 p1   B  x    VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
XMN0 x    A  B    VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
XMN1 x    B  A    VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
XMP2 x    xb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15

* complement of x
XMN2 xb   x  VGND VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
XMP3 xb   x  VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15

* COUT, A where A = B, else CIN
XMN4 COUT x  A    VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
XMP4 COUT xb A    VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
XMN5 COUT xb CIN  VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
XMP5 COUT x  CIN  VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15

* SUM, CIN where A = B, else low
XMN6 SUM  x  CIN  VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
XMP6 SUM  xb CIN  VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
XMN7 SUM  xb VGND VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
.ENDS
