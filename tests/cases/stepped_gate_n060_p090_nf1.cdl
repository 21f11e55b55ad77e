** Case of tests/stepped_gate.test
.subckt caloxa__inv_1 VPWR VGND VPB VNB A Y
*.PININFO VPWR:B VGND:B VPB:B VNB:B A:I Y:O
XMN Y A VGND VNB sky130_fd_pr__nfet_g5v0d10v5 L=0.6 W=0.42 nf=1 m=1
XMP Y A VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 L=0.9 W=0.9 nf=1 m=1
.ends
