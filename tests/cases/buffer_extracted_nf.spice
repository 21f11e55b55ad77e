* the same point with the second stage written with nf
.subckt caloxa__buf_2 VPWR VGND VPB VNB A X
X0 middle A VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.8
X1 middle A VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=0.63 l=0.6
X2 X middle VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.66 l=0.8 nf=3
X3 X middle VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=0.99 l=0.6 nf=3
.ends caloxa__buf_2
