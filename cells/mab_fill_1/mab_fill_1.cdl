* ----------------------------------------------------------------------------
* mab_fill_1.cdl   filler, no devices
* ----------------------------------------------------------------------------

.SUBCKT mab_fill_1 VGND VNB VPB VPWR
.ENDS
