** Case of tests/tie_layout.test
.subckt caloxa__conb_1 VPWR VGND VPB VNB HI LO
*.PININFO VPWR:B VGND:B VPB:B VNB:B HI:O LO:O
XMP HI hold_low VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=1.26 nf=1 m=1
XMNH hold_low hold_low VGND VNB sky130_fd_pr__nfet_g5v0d10v5 L=0.6 W=0.42 nf=1 m=1
XMN LO hold_high VGND VNB sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=0.42 nf=1 m=1
XMPH hold_high hold_high VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=0.42 nf=1 m=1
.ends
