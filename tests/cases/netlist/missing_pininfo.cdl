* ----------------------------------------------------------------------------
* missing_pininfo.cdl  Inverter without a PININFO line
* ----------------------------------------------------------------------------
.SUBCKT missing_pininfo A VGND VNB VPB VPWR Y
XMN0 Y A VGND VNB sky130_fd_pr__nfet_01v8     w=0.65 l=0.15
XMP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.97 l=0.15
.ENDS
