* the second stage's gates on a net of their own
.subckt caloxa__buf_2 VPWR VGND VPB VNB A X
X0 middle A VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.8
X1 middle A VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=0.63 l=0.6
X2 X a_120_310# VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.66 l=0.8 m=3
X3 X a_120_310# VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=0.99 l=0.6 m=3
.ends caloxa__buf_2
