* ----------------------------------------------------------------------------
* mab_fill_4.cdl   filler, no devices
* ----------------------------------------------------------------------------

.SUBCKT mab_fill_4 VGND VNB VPB VPWR
.ENDS
