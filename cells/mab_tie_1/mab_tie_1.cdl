* ----------------------------------------------------------------------------
* mab_tie_1.cdl   cross-coupled tie-high and tie-low
* ----------------------------------------------------------------------------

.SUBCKT mab_tie_1 VGND VNB VPB VPWR HI LO
XMN0 LO HI VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XMP0 HI LO VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
.ENDS
