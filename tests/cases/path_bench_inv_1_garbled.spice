* ----------------------------------------------------------------------
* path_bench_inv_1_garbled.spice   inv_1 whose port Y is lost
* ----------------------------------------------------------------------

.subckt caloxa__inv_1 VPWR VGND VPB VNB A
X0 Y A VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.93
X1 Y A VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=0.63 l=0.6
.ends caloxa__inv_1
