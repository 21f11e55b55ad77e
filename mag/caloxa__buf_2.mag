magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect 0 333 576 921
<< pwell >>
rect 0 0 576 333
<< mvnmos >>
rect 99 115 259 223
rect 315 115 475 223
<< mvpmos >>
rect 99 449 259 719
rect 315 449 475 719
<< mvndiff >>
rect 46 211 99 223
rect 46 127 54 211
rect 88 127 99 211
rect 46 115 99 127
rect 259 198 315 223
rect 259 127 270 198
rect 304 127 315 198
rect 259 115 315 127
rect 475 211 528 223
rect 475 127 486 211
rect 520 127 528 211
rect 475 115 528 127
<< mvpdiff >>
rect 46 707 99 719
rect 46 461 54 707
rect 88 461 99 707
rect 46 449 99 461
rect 259 707 315 719
rect 259 461 270 707
rect 304 461 315 707
rect 259 449 315 461
rect 475 707 528 719
rect 475 461 486 707
rect 520 461 528 707
rect 475 449 528 461
<< mvndiffc >>
rect 54 127 88 211
rect 270 127 304 198
rect 486 127 520 211
<< mvpdiffc >>
rect 54 461 88 707
rect 270 461 304 707
rect 486 461 520 707
<< poly >>
rect 99 719 259 745
rect 315 719 475 745
rect 99 350 259 449
rect 99 316 162 350
rect 196 316 259 350
rect 99 223 259 316
rect 315 319 475 449
rect 315 285 378 319
rect 412 285 475 319
rect 315 223 475 285
rect 99 89 259 115
rect 315 89 475 115
<< polycont >>
rect 162 316 196 350
rect 378 285 412 319
<< locali >>
rect 0 831 576 862
rect 0 797 31 831
rect 65 797 127 831
rect 161 797 223 831
rect 257 797 319 831
rect 353 797 415 831
rect 449 797 511 831
rect 545 797 576 831
rect 0 766 576 797
rect 54 707 88 723
rect 54 282 88 461
rect 270 707 304 766
rect 270 445 304 461
rect 486 707 520 723
rect 486 350 520 461
rect 127 316 162 350
rect 196 316 212 350
rect 378 319 412 335
rect 378 282 412 285
rect 54 248 412 282
rect 486 316 545 350
rect 54 211 88 248
rect 54 111 88 127
rect 270 198 304 214
rect 270 48 304 127
rect 486 211 520 316
rect 486 111 520 127
rect 0 17 576 48
rect 0 -17 31 17
rect 65 -17 127 17
rect 161 -17 223 17
rect 257 -17 319 17
rect 353 -17 415 17
rect 449 -17 511 17
rect 545 -17 576 17
rect 0 -48 576 -17
<< viali >>
rect 31 797 65 831
rect 127 797 161 831
rect 223 797 257 831
rect 319 797 353 831
rect 415 797 449 831
rect 511 797 545 831
rect 31 -17 65 17
rect 127 -17 161 17
rect 223 -17 257 17
rect 319 -17 353 17
rect 415 -17 449 17
rect 511 -17 545 17
<< metal1 >>
rect 0 831 576 862
rect 0 797 31 831
rect 65 797 127 831
rect 161 797 223 831
rect 257 797 319 831
rect 353 797 415 831
rect 449 797 511 831
rect 545 797 576 831
rect 0 766 576 797
rect 0 17 576 48
rect 0 -17 31 17
rect 65 -17 127 17
rect 161 -17 223 17
rect 257 -17 319 17
rect 353 -17 415 17
rect 449 -17 511 17
rect 545 -17 576 17
rect 0 -48 576 -17
<< labels >>
rlabel metal1 0 766 576 862 0 VPWR
port 1 nsew power bidirectional
rlabel metal1 0 -48 576 48 0 VGND
port 2 nsew ground bidirectional
rlabel nwell 268 554 308 594 0 VPB
port 3 nsew power bidirectional
rlabel pwell 268 120 308 160 0 VNB
port 4 nsew ground bidirectional
rlabel locali 54 248 88 282 0 middle
rlabel locali 127 316 196 350 0 A
port 5 nsew signal input
rlabel locali 486 316 545 350 0 X
port 6 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 576 814
string MASKHINTS_PSDM 0 -78 576 78 0 333 576 747
string MASKHINTS_NSDM 0 78 576 333 0 747 576 881
string MASKHINTS_HVNTM 0 78 576 284
string MASKHINTS_HVI 0 0 576 814
<< end >>
