* ----------------------------------------------------------------------------
* pass_pair.cdl  Two nfets on four nets, so never one strip
* ----------------------------------------------------------------------------
.SUBCKT pass_pair A B C D E F VGND VNB VPB VPWR
*.PININFO A:I B:I C:I D:I E:I F:I VGND:I VNB:I VPB:I VPWR:I
XMN0 A B C VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XMN1 D E F VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
.ENDS
