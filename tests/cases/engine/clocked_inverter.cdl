* ----------------------------------------------------------------------------
* clocked_inverter.cdl  Clocked inverter, n and p gates on different nets
* ----------------------------------------------------------------------------
.SUBCKT clocked_inverter A CLK CLK_B VGND VNB VPB VPWR Y
*.PININFO A:I CLK:I CLK_B:I VGND:I VNB:I VPB:I VPWR:I Y:O
XMN0 x  A     VGND VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
XMN1 Y  CLK   x    VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
XMP0 z  A     VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMP1 Y  CLK_B z    VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
.ENDS
