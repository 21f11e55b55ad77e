** Case of tests/buffer.test
.subckt caloxa__buf_2 VPWR VGND VPB VNB A X
*.PININFO VPWR:B VGND:B VPB:B VNB:B A:I X:O
XMN1 middle A VGND VNB sky130_fd_pr__nfet_g5v0d10v5 L=0.8 W=0.42 nf=1 m=1
XMP1 middle A VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 L=0.6 W=0.84 nf=1 m=1
XMN2 X middle VGND VNB sky130_fd_pr__nfet_g5v0d10v5 L=0.8 W=0.66 nf=1 m=1
XMP2 X middle VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 L=0.6 W=1.32 nf=1 m=1
.ends
