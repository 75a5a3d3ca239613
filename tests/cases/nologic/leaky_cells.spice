* ----------------------------------------------------------------------------
* leaky_cells.spice   stand-ins with known supply currents at 1.8 V
* ----------------------------------------------------------------------------

* 1.01 nA from VPWR to VGND
.subckt mab_tap_1 VGND VPWR
R1 VPWR VGND 1.782178e9
.ends

* 0.99 nA from VPWR to VGND
.subckt mab_fill_1 VGND VNB VPB VPWR
R1 VPWR VGND 1.818182e9
.ends

* 2 nA driven back into VPWR
.subckt mab_fill_2 VGND VNB VPB VPWR
I1 VGND VPWR 2n
R1 VPWR VGND 1e15
.ends

* no path
.subckt mab_fill_4 VGND VNB VPB VPWR
C1 VPWR VGND 1f
.ends

* 1.01 nA through the wells
.subckt mab_fill_8 VGND VNB VPB VPWR
R1 VPB VNB 1.782178e9
.ends
