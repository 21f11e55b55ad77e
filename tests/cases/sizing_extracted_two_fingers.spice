* caloxa__inv_1, extracted by Magic
.subckt caloxa__inv_1 VPWR VGND VPB VNB A Y
X0 Y A VGND VNB sky130_fd_pr__nfet_g5v0d10v5 ad=0.0588 pd=0.98 as=0.05565 ps=0.95 w=0.21 l=0.9
X1 VGND A Y VNB sky130_fd_pr__nfet_g5v0d10v5 ad=0.05565 pd=0.95 as=0 ps=0 w=0.21 l=0.9
X2 Y A VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 ad=0.1764 pd=1.82 as=0.16695 ps=1.79 w=0.63 l=0.5
Cw0 A VGND 8.1e-17
.ends caloxa__inv_1
