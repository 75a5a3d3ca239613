* ----------------------------------------------------------------------------
* c2_no_keeper.spice   mab_c2_2 stub with its keeper deleted
* ----------------------------------------------------------------------------

.subckt mab_c2_2 A B VGND VNB VPB VPWR Q
X0 qn B sp VPB sky130_fd_pr__pfet_01v8 w=2 l=0.15
X2 sn A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=1.005 l=0.15
X4 Q qn VPWR VPB sky130_fd_pr__pfet_01v8 w=3.365 l=0.15
X5 Q qn VGND VNB sky130_fd_pr__nfet_01v8_lvt w=1.005 l=0.15
X6 qn B sn VNB sky130_fd_pr__nfet_01v8_lvt w=1.005 l=0.15
X7 sp A VPWR VPB sky130_fd_pr__pfet_01v8 w=2 l=0.15
.ends
