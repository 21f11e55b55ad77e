* buf_2 at one point, fingers written as mult
.subckt caloxa__buf_2_3 VPWR VGND VPB VNB A X
XMN1 middle A VGND VNB sky130_fd_pr__nfet_g5v0d10v5 L=0.8 W=0.42 nf=1 ad=0.1 as=0.1 pd=1 ps=1 mult=1 m=1
XMP1 middle A VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 L=0.6 W=0.63 nf=1 ad=0.1 as=0.1 pd=1 ps=1 mult=1 m=1
XMN2 X middle VGND VNB sky130_fd_pr__nfet_g5v0d10v5 L=0.8 W=0.66 nf=1 ad=0.1 as=0.1 pd=1 ps=1 mult=3 m=3
XMP2 X middle VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 L=0.6 W=0.99 nf=1 ad=0.1 as=0.1 pd=1 ps=1 mult=3 m=3
.ends
