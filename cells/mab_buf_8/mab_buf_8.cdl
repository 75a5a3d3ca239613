* ----------------------------------------------------------------------------
* mab_buf_8.cdl   two-stage buffer, two trimmed fingers into four
* ----------------------------------------------------------------------------

.SUBCKT mab_buf_8 A VGND VNB VPB VPWR X
XMN0 mid A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.755 l=0.15
XMN5 mid A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.755 l=0.15
XMP0 mid A VPWR VPB sky130_fd_pr__pfet_01v8 w=2.525 l=0.15
XMP5 mid A VPWR VPB sky130_fd_pr__pfet_01v8 w=2.525 l=0.15
XMN1 X mid VGND VNB sky130_fd_pr__nfet_01v8_lvt w=1.005 l=0.15
XMN2 X mid VGND VNB sky130_fd_pr__nfet_01v8_lvt w=1.005 l=0.15
XMN3 X mid VGND VNB sky130_fd_pr__nfet_01v8_lvt w=1.005 l=0.15
XMN4 X mid VGND VNB sky130_fd_pr__nfet_01v8_lvt w=1.005 l=0.15
XMP1 X mid VPWR VPB sky130_fd_pr__pfet_01v8 w=3.365 l=0.15
XMP2 X mid VPWR VPB sky130_fd_pr__pfet_01v8 w=3.365 l=0.15
XMP3 X mid VPWR VPB sky130_fd_pr__pfet_01v8 w=3.365 l=0.15
XMP4 X mid VPWR VPB sky130_fd_pr__pfet_01v8 w=3.365 l=0.15
.ENDS
