* ----------------------------------------------------------------------------
* mab_c2r_2.cdl   resettable weak-feedback Muller C-element
* ----------------------------------------------------------------------------

.SUBCKT mab_c2r_2 A B R VGND VNB VPB VPWR Q
* R inverter
XMNI rb R VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
XMPI rb R VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* reset: rb cuts the nfet stack and sets qn
XMNS sg rb VGND VNB sky130_fd_pr__nfet_01v8_lvt w=1.005 l=0.15
XMPS qn rb VPWR VPB sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
* input stacks into the state node
XMNA sn A sg VNB sky130_fd_pr__nfet_01v8_lvt w=0.7 l=0.15
XMNB qn B sn VNB sky130_fd_pr__nfet_01v8_lvt w=0.7 l=0.15
XMPA sp A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.66 l=0.15
XMPB qn B sp VPB sky130_fd_pr__pfet_01v8 w=1.66 l=0.15
* keeper
XMNK qn Q VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1.0
XMPK qn Q VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=1.0
* output inverter, two nfet fingers and one pfet finger
XMNQ1 Q qn VGND VNB sky130_fd_pr__nfet_01v8_lvt w=1.005 l=0.15
XMNQ2 Q qn VGND VNB sky130_fd_pr__nfet_01v8_lvt w=1.005 l=0.15
XMPQ Q qn VPWR VPB sky130_fd_pr__pfet_01v8 w=3.365 l=0.15
.ENDS
