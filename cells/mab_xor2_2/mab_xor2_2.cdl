* ----------------------------------------------------------------------------
* mab_xor2_2.cdl   two-input XOR: NAND2 and OAI21 into an output inverter
* ----------------------------------------------------------------------------

.SUBCKT mab_xor2_2 A B VGND VNB VPB VPWR X
* NAND2: nd = !(A B)
XMNA1 na A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=1.005 l=0.15
XMNB1 nd B na VNB sky130_fd_pr__nfet_01v8_lvt w=1.005 l=0.15
XMPA1 nd A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.5 l=0.15
XMPB1 nd B VPWR VPB sky130_fd_pr__pfet_01v8 w=1.5 l=0.15
* OAI21: y = !((A + B) nd), the XNOR of A and B
XMNB2 m B VGND VNB sky130_fd_pr__nfet_01v8_lvt w=1.005 l=0.15
XMNA2 m A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=1.005 l=0.15
XMND y nd m VNB sky130_fd_pr__nfet_01v8_lvt w=1.005 l=0.15
XMPB2 pj B VPWR VPB sky130_fd_pr__pfet_01v8 w=3.365 l=0.15
XMPA2 y A pj VPB sky130_fd_pr__pfet_01v8 w=3.365 l=0.15
XMPD y nd VPWR VPB sky130_fd_pr__pfet_01v8 w=3.365 l=0.15
* output inverter
XMNX0 X y VGND VNB sky130_fd_pr__nfet_01v8_lvt w=1.005 l=0.15
XMNX1 X y VGND VNB sky130_fd_pr__nfet_01v8_lvt w=1.005 l=0.15
XMPX0 X y VPWR VPB sky130_fd_pr__pfet_01v8 w=3.365 l=0.15
XMPX1 X y VPWR VPB sky130_fd_pr__pfet_01v8 w=3.365 l=0.15
.ENDS
