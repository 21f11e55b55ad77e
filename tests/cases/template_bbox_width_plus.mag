magic
tech sky130A
magscale 1 2
timestamp 0
<< pwell >>
rect 0 0 96 333
<< locali >>
rect 0 766 96 862
rect 0 -48 96 48
<< metal1 >>
rect 0 766 96 862
rect 0 -48 96 48
<< labels >>
rlabel metal1 0 766 96 862 0 VPWR
port 1 nsew power bidirectional
rlabel metal1 0 -48 96 48 0 VGND
port 2 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 97 814
string MASKHINTS_HVI 0 0 96 814
<< end >>
