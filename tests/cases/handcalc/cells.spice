* ----------------------------------------------------------------------------
* cells.spice   small cells for the hand calculation
* ----------------------------------------------------------------------------

.subckt hand_inv A VGND VNB VPB VPWR Y
X0 Y A VGND VNB hand_nfet w=1 l=0.15
Cw0 A VGND 0.1f
Cw1 A Y 2e-16
Cw2 VGND Y 5e-16
.ends hand_inv

* drain and source the other way round
.subckt hand_inv_turned A VGND VNB VPB VPWR Y
X0 VGND A Y VNB hand_nfet w=1 l=0.15
.ends hand_inv_turned

.subckt hand_narrow A VGND VNB VPB VPWR Y
X0 Y A VGND VNB hand_nfet w=0.999 l=0.15
.ends hand_narrow

.subckt hand_widest A VGND VNB VPB VPWR Y
X0 Y A VGND VNB hand_nfet w=4.999 l=0.15
.ends hand_widest

.subckt hand_too_wide A VGND VNB VPB VPWR Y
X0 Y A VGND VNB hand_nfet w=5 l=0.15
.ends hand_too_wide

.subckt hand_too_short A VGND VNB VPB VPWR Y
X0 Y A VGND VNB hand_nfet w=1 l=0.149
.ends hand_too_short

.subckt hand_nokit A VGND VNB VPB VPWR Y
X0 Y A VGND VNB nokit_nfet w=1 l=0.15
.ends hand_nokit

.subckt hand_pass A VGND VNB VPB VPWR Y
X0 Y VPWR A VNB hand_nfet w=1 l=0.15
X1 Y A VGND VNB hand_nfet w=1 l=0.15
.ends hand_pass

.subckt hand_diode A VGND VNB VPB VPWR Y
X0 A A VGND VNB hand_nfet w=1 l=0.15
.ends hand_diode

.subckt hand_resistor A VGND VNB VPB VPWR Y
X0 Y A VGND VNB hand_nfet w=1 l=0.15
R0 A VGND 1k
.ends hand_resistor

.subckt hand_doubled A VGND VNB VPB VPWR Y
X0 Y A VGND VNB hand_nfet w=1 l=0.15 m=2
.ends hand_doubled

.subckt hand_garbled A VGND VNB VPB VPWR Y
X0 Y A VGND VNB hand_nfet w=1.0x l=0.15
.ends hand_garbled

.subckt hand_wired A VGND VNB VPB VPWR Y
Cw0 A VGND 0.1f
.ends hand_wired
