magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect 0 333 384 921
<< pwell >>
rect 0 0 384 333
<< mvnmos >>
rect 99 115 285 199
<< mvpmos >>
rect 99 593 219 719
<< mvndiff >>
rect 46 187 99 199
rect 46 127 54 187
rect 88 127 99 187
rect 46 115 99 127
rect 285 187 338 199
rect 285 127 296 187
rect 330 127 338 187
rect 285 115 338 127
<< mvpdiff >>
rect 46 707 99 719
rect 46 605 54 707
rect 88 605 99 707
rect 46 593 99 605
rect 219 707 272 719
rect 219 605 230 707
rect 264 605 272 707
rect 219 593 272 605
<< mvndiffc >>
rect 54 127 88 187
rect 296 127 330 187
<< mvpdiffc >>
rect 54 605 88 707
rect 230 605 264 707
<< poly >>
rect 99 719 219 745
rect 99 344 219 593
rect 99 310 142 344
rect 176 327 219 344
rect 176 310 285 327
rect 99 199 285 310
rect 99 89 285 115
<< polycont >>
rect 142 310 176 344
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
rect 230 707 264 723
rect 230 360 264 605
rect 127 344 176 360
rect 127 310 142 344
rect 127 294 176 310
rect 230 294 353 360
rect 54 187 88 203
rect 54 48 88 127
rect 296 187 330 294
rect 296 111 330 127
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
rlabel locali 127 294 176 360 0 A
port 5 nsew signal input
rlabel locali 296 294 353 360 0 Y
port 6 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 384 814
string MASKHINTS_PSDM 0 -78 384 78 0 333 384 747
string MASKHINTS_NSDM 0 78 384 333 0 747 384 881
string MASKHINTS_HVNTM 0 78 384 284
string MASKHINTS_HVI 0 0 384 814
<< end >>
