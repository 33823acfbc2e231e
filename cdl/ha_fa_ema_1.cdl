* ----------------------------------------------------------------------------
* ha_fa_ema_1.cdl  Exact mirror full adder, drive strength 1
* ----------------------------------------------------------------------------
.SUBCKT ha_fa_ema_1 A B CIN VGND VNB VPB VPWR COUT SUM
*.PININFO A:I B:I CIN:I VGND:I VNB:I VPB:I VPWR:I COUT:O SUM:O
* The core is 24 devices and gives inverted outputs (coutb, sumb). Each
* column's n and p widths add up to 0.97 um, under the 1.175 um that lets
* gate contacts alternate between two rows.

* carry, n network
XMN0  VGND A   nc1  VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
XMN1  nc1  B   VGND VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
XMN2  nc1  CIN coutb VNB sky130_fd_pr__nfet_01v8    w=0.42 l=0.15
XMN3  VGND A   nc2  VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
XMN4  nc2  B   coutb VNB sky130_fd_pr__nfet_01v8    w=0.42 l=0.15

* carry, p network
XMP0  VPWR A   pc1  VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
XMP1  pc1  B   VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
XMP2  pc1  CIN coutb VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
XMP3  VPWR A   pc2  VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
XMP4  pc2  B   coutb VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15

* sum, n network
XMN5  VGND A   ns1  VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
XMN6  ns1  B   VGND VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
XMN7  VGND CIN ns1  VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
XMN8  ns1  coutb sumb VNB sky130_fd_pr__nfet_01v8   w=0.42 l=0.15
XMN9  VGND A   ns2  VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
XMN10 ns2  B   ns3  VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
XMN11 ns3  CIN sumb VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15

* sum, p network
XMP5  VPWR A   ps1  VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
XMP6  ps1  B   VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
XMP7  VPWR CIN ps1  VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
XMP8  ps1  coutb sumb VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
XMP9  VPWR A   ps2  VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
XMP10 ps2  B   ps3  VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
XMP11 ps3  CIN sumb VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15

* output inverters
XMN12 COUT coutb VGND VNB sky130_fd_pr__nfet_01v8   w=0.65 l=0.15
XMP12 COUT coutb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.97 l=0.15
XMN13 SUM  sumb VGND VNB sky130_fd_pr__nfet_01v8    w=0.65 l=0.15
XMP13 SUM  sumb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.97 l=0.15
.ENDS
