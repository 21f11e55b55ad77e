magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect -38 333 134 921
<< pwell >>
rect 0 0 96 333
<< mvpsubdiff >>
rect 28 17 68 41
rect 28 -17 31 17
rect 65 -17 68 17
rect 28 -41 68 -17
<< mvnsubdiff >>
rect 28 831 68 855
rect 28 797 31 831
rect 65 797 68 831
rect 28 773 68 797
<< mvpsubdiffcont >>
rect 31 -17 65 17
<< mvnsubdiffcont >>
rect 31 797 65 831
<< locali >>
rect 0 831 96 862
rect 0 797 31 831
rect 65 797 96 831
rect 0 766 96 797
rect 0 17 96 48
rect 0 -17 31 17
rect 65 -17 96 17
rect 0 -48 96 -17
<< viali >>
rect 31 797 65 831
rect 31 -17 65 17
<< metal1 >>
rect 0 831 96 862
rect 0 797 31 831
rect 65 797 96 831
rect 0 766 96 797
rect 0 17 96 48
rect 0 -17 31 17
rect 65 -17 96 17
rect 0 -48 96 -17
<< labels >>
rlabel metal1 0 766 96 862 0 VPWR
port 1 nsew power bidirectional
rlabel metal1 0 -48 96 48 0 VGND
port 2 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 96 814
string MASKHINTS_PSDM 0 -78 96 78 0 333 96 747 3 -66 93 66
string MASKHINTS_NSDM 0 78 96 333 0 747 96 881 3 748 93 880
string MASKHINTS_HVNTM 0 78 96 284
string MASKHINTS_HVI 0 0 96 814
<< end >>
