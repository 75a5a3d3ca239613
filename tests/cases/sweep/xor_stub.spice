* ----------------------------------------------------------------------------
* xor_stub.spice   ports of a two-input cell in Magic's order, no devices
* ----------------------------------------------------------------------------

.subckt mab_xor2_2 VGND VPWR VPB VNB B A X
.ends
