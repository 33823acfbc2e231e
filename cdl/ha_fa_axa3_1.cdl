* ----------------------------------------------------------------------------
* ha_fa_axa3_1.cdl  AXA3 approximate full adder, drive strength 1
* ----------------------------------------------------------------------------
.SUBCKT ha_fa_axa3_1 A B CIN VGND VNB VPB VPWR COUT SUM
*.PININFO A:I B:I CIN:I VGND:I VNB:I VPB:I VPWR:I COUT:O SUM:O
* The study's eight devices, with SUM = CIN & !(A ^ B) and COUT = x ? A : CIN.
* Each output leg is one pass device gated by the unrestored XNOR x, so the
* outputs do not reach the rails (SUM at 111 stays below the SUM low of 010).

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
