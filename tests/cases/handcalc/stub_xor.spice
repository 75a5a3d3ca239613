* ----------------------------------------------------------------------------
* stub_xor.spice   ports of mab_xor2_2 with no devices
* ----------------------------------------------------------------------------

.subckt mab_xor2_2 A B VGND VNB VPB VPWR X
.ends mab_xor2_2
