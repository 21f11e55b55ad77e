magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect 0 333 384 921
<< pwell >>
rect 0 0 384 333
<< mvnmos >>
rect 99 115 279 199
<< mvpmos >>
rect 99 593 199 719
<< mvndiff >>
rect 46 187 99 199
rect 46 127 54 187
rect 88 127 99 187
rect 46 115 99 127
rect 279 187 332 199
rect 279 127 290 187
rect 324 127 332 187
rect 279 115 332 127
<< mvpdiff >>
rect 46 707 99 719
rect 46 605 54 707
rect 88 605 99 707
rect 46 593 99 605
rect 199 707 252 719
rect 199 605 210 707
rect 244 605 252 707
rect 199 593 252 605
<< mvndiffc >>
rect 54 127 88 187
rect 290 127 324 187
<< mvpdiffc >>
rect 54 605 88 707
rect 210 605 244 707
<< poly >>
rect 99 719 199 745
rect 99 344 199 593
rect 99 310 132 344
rect 166 327 199 344
rect 166 310 279 327
rect 99 199 279 310
rect 99 89 279 115
<< polycont >>
rect 132 310 166 344
<< locali >>
rect 0 831 384 862
rect 0 797 31 831
rect 65 797 127 831
rect 161 797 223 831
rect 257 797 319 831
rect 353 797 384 831
rect 0 766 384 797
rect 54 707 88 766
rect 54 589 88 605
rect 210 707 244 723
rect 210 360 244 605
rect 127 344 166 360
rect 127 310 132 344
rect 127 294 166 310
rect 210 294 353 360
rect 54 187 88 203
rect 54 48 88 127
rect 290 187 324 294
rect 290 111 324 127
rect 0 17 384 48
rect 0 -17 31 17
rect 65 -17 127 17
rect 161 -17 223 17
rect 257 -17 319 17
rect 353 -17 384 17
rect 0 -48 384 -17
<< viali >>
rect 31 797 65 831
rect 127 797 161 831
rect 223 797 257 831
rect 319 797 353 831
rect 31 -17 65 17
rect 127 -17 161 17
rect 223 -17 257 17
rect 319 -17 353 17
<< metal1 >>
rect 0 831 384 862
rect 0 797 31 831
rect 65 797 127 831
rect 161 797 223 831
rect 257 797 319 831
rect 353 797 384 831
rect 0 766 384 797
rect 0 17 384 48
rect 0 -17 31 17
rect 65 -17 127 17
rect 161 -17 223 17
rect 257 -17 319 17
rect 353 -17 384 17
rect 0 -48 384 -17
<< labels >>
rlabel metal1 0 766 384 862 0 VPWR
port 1 nsew power bidirectional
rlabel metal1 0 -48 384 48 0 VGND
port 2 nsew ground bidirectional
rlabel nwell 172 554 212 594 0 VPB
port 3 nsew power bidirectional
rlabel pwell 172 120 212 160 0 VNB
port 4 nsew ground bidirectional
rlabel locali 127 294 166 360 0 A
port 5 nsew signal input
rlabel locali 290 294 353 360 0 Y
port 6 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 384 814
string MASKHINTS_PSDM 0 -78 384 78 0 333 384 747
string MASKHINTS_NSDM 0 78 384 333 0 747 384 881
string MASKHINTS_HVNTM 0 78 384 284
string MASKHINTS_HVI 0 0 384 814
<< end >>
