* the same point as Magic extracts it, one device a finger
.subckt caloxa__buf_2 VPWR VGND VPB VNB A X
X0 middle A VGND VNB sky130_fd_pr__nfet_g5v0d10v5 ad=0.1 pd=1 as=0.1 ps=1 w=0.42 l=0.8
X1 VPWR A middle VPB sky130_fd_pr__pfet_g5v0d10v5 ad=0.1 pd=1 as=0.1 ps=1 w=0.63 l=0.6
X2 X middle VGND VNB sky130_fd_pr__nfet_g5v0d10v5 ad=0.1 pd=1 as=0 ps=0 w=0.66 l=0.8
X3 VGND middle X VNB sky130_fd_pr__nfet_g5v0d10v5 ad=0.1 pd=1 as=0.1 ps=1 w=0.66 l=0.8
X4 X middle VGND VNB sky130_fd_pr__nfet_g5v0d10v5 ad=0 pd=0 as=0.1 ps=1 w=0.66 l=0.8
X5 X middle VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 ad=0.1 pd=1 as=0 ps=0 w=0.99 l=0.6
X6 VPWR middle X VPB sky130_fd_pr__pfet_g5v0d10v5 ad=0.1 pd=1 as=0.1 ps=1 w=0.99 l=0.6
X7 X middle VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 ad=0 pd=0 as=0.1 ps=1 w=0.99 l=0.6
Cw0 A VGND 8e-17
.ends caloxa__buf_2
