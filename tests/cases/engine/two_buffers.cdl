* ----------------------------------------------------------------------------
* two_buffers.cdl  Two buffers, two diffusion strips per row
* ----------------------------------------------------------------------------
.SUBCKT two_buffers A B VGND VNB VPB VPWR X Y
*.PININFO A:I B:I VGND:I VNB:I VPB:I VPWR:I X:O Y:O
XMN0 an A  VGND VNB sky130_fd_pr__nfet_01v8     w=0.52 l=0.15
XMP0 an A  VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
XMN1 X  an VGND VNB sky130_fd_pr__nfet_01v8     w=0.52 l=0.15
XMP1 X  an VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
XMN2 bn B  VGND VNB sky130_fd_pr__nfet_01v8     w=0.52 l=0.15
XMP2 bn B  VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
XMN3 Y  bn VGND VNB sky130_fd_pr__nfet_01v8     w=0.52 l=0.15
XMP3 Y  bn VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
.ENDS
