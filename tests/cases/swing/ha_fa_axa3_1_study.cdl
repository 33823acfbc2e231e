* ----------------------------------------------------------------------------
* ha_fa_axa3_1_study.cdl  AXA3 with the study's eight devices
* ----------------------------------------------------------------------------
.SUBCKT ha_fa_axa3_1 A B CIN VGND VNB VPB VPWR COUT SUM
*.PININFO A:I B:I CIN:I VGND:I VNB:I VPB:I VPWR:I COUT:O SUM:O
* The first design of ha_fa_axa3_1, kept as the case of design review S1:
* the output legs are single pass devices gated by the unrestored XNOR x.

* XNOR of A and B
XMP0 VPWR A  p1   VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMP1 p1   B  x    VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMN0 x    A  B    VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
XMN1 x    B  A    VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15

* COUT, A where A = B, else CIN
XMN2 COUT x  A    VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
XMP2 COUT x  CIN  VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15

* SUM, CIN where A = B, else low
XMN3 SUM  x  CIN  VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
XMP3 SUM  x  VGND VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
.ENDS
