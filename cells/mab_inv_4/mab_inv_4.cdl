* ----------------------------------------------------------------------------
* mab_inv_4.cdl   two-finger inverter
* ----------------------------------------------------------------------------

.SUBCKT mab_inv_4 A VGND VNB VPB VPWR Y
XMN0 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=1.005 l=0.15
XMN1 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=1.005 l=0.15
XMP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=3.365 l=0.15
XMP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=3.365 l=0.15
.ENDS
