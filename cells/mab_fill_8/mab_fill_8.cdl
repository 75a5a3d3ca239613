* ----------------------------------------------------------------------------
* mab_fill_8.cdl   filler, no devices
* ----------------------------------------------------------------------------

.SUBCKT mab_fill_8 VGND VNB VPB VPWR
.ENDS
