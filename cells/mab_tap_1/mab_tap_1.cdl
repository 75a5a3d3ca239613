* ----------------------------------------------------------------------------
* mab_tap_1.cdl   well and substrate tap
* ----------------------------------------------------------------------------

.SUBCKT mab_tap_1 VGND VPWR
.ENDS
