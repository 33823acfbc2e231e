* ----------------------------------------------------------------------------
* ha_fa_bxfa_1.cdl  BXFA approximate full adder, drive strength 1
* ----------------------------------------------------------------------------
.SUBCKT ha_fa_bxfa_1 A B CIN VGND VNB VPB VPWR COUT SUM
*.PININFO A:I B:I CIN:I VGND:I VNB:I VPB:I VPWR:I COUT:O SUM:O
* CIN drives no device. It is kept so that every adder has the same pins.
* Both stages share one size, so that they share their supply contacts
* without the extra column that unequal widths cost.

* SUM buffer
XMN0 an   A  VGND VNB sky130_fd_pr__nfet_01v8     w=0.52 l=0.15
XMP0 an   A  VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
XMN1 SUM  an VGND VNB sky130_fd_pr__nfet_01v8     w=0.52 l=0.15
XMP1 SUM  an VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15

* COUT buffer
XMN2 bn   B  VGND VNB sky130_fd_pr__nfet_01v8     w=0.52 l=0.15
XMP2 bn   B  VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
XMN3 COUT bn VGND VNB sky130_fd_pr__nfet_01v8     w=0.52 l=0.15
XMP3 COUT bn VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
.ENDS
