* ----------------------------------------------------------------------------
* mab_fill_2.cdl   filler, no devices
* ----------------------------------------------------------------------------

.SUBCKT mab_fill_2 VGND VNB VPB VPWR
.ENDS
