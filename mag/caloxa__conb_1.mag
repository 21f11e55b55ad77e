magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect 0 333 384 921
<< pwell >>
rect 0 0 384 333
<< mvnmos >>
rect 99 115 199 199
<< mvpmos >>
rect 185 467 285 719
<< mvndiff >>
rect 46 187 99 199
rect 46 127 54 187
rect 88 127 99 187
rect 46 115 99 127
rect 199 187 252 199
rect 199 127 210 187
rect 244 127 252 187
rect 199 115 252 127
<< mvpdiff >>
rect 132 707 185 719
rect 132 479 140 707
rect 174 479 185 707
rect 132 467 185 479
rect 285 707 338 719
rect 285 479 296 707
rect 330 479 338 707
rect 285 467 338 479
<< mvndiffc >>
rect 54 127 88 187
rect 210 127 244 187
<< mvpdiffc >>
rect 140 479 174 707
rect 296 479 330 707
<< poly >>
rect 185 719 285 745
rect 185 371 285 467
rect 219 361 285 371
rect 99 319 165 329
rect 99 285 115 319
rect 149 285 165 319
rect 219 327 235 361
rect 269 327 285 361
rect 219 317 285 327
rect 99 275 165 285
rect 99 199 199 275
rect 99 89 199 115
<< polycont >>
rect 115 285 149 319
rect 235 327 269 361
<< locali >>
rect 0 831 384 862
rect 0 797 31 831
rect 65 797 127 831
rect 161 797 223 831
rect 257 797 319 831
rect 353 797 384 831
rect 0 766 384 797
rect 140 707 174 723
rect 140 319 174 479
rect 296 707 330 766
rect 296 463 330 479
rect 99 285 115 319
rect 149 285 174 319
rect 210 327 235 361
rect 269 327 285 361
rect 54 187 88 203
rect 54 48 88 127
rect 210 187 244 327
rect 210 111 244 127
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
rlabel locali 115 285 161 319 0 HI
port 5 nsew signal output
rlabel locali 223 327 269 361 0 LO
port 6 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 384 814
string MASKHINTS_PSDM 0 -78 384 78 0 333 384 747
string MASKHINTS_NSDM 0 78 384 333 0 747 384 881
string MASKHINTS_HVNTM 0 78 384 284
string MASKHINTS_HVI 0 0 384 814
<< end >>
