* a device line without its width
.subckt caloxa__buf_2 VPWR VGND VPB VNB A X
X0 middle A VGND VNB sky130_fd_pr__nfet_g5v0d10v5 l=0.8
X1 middle A VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=0.63 l=0.6
.ends caloxa__buf_2
