* caloxa__inv_1, extracted by Magic
.subckt caloxa__inv_1 VPWR VGND VPB VNB A Y
X0 Y A VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 ad=0.16695 pd=1.79 as=0.16695 ps=1.79 w=0.63 l=0.5
X1 Y A VGND VNB sky130_fd_pr__nfet_g5v0d10v5 ad=0.1113 pd=1.37 as=0.1113 ps=1.37 w=0.42 l=0.9
Cw0 A VGND 1e-16
Cw1 A VNB 2e-16
Cw2 A Y 1e-16
Cw3 Y VPWR 5x-17
Cw4 VPWR VGND 3e-17
.ends caloxa__inv_1
