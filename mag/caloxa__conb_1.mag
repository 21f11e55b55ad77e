magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect 0 333 480 921
<< pwell >>
rect 0 0 480 333
<< mvnmos >>
rect 99 115 199 199
rect 255 115 355 199
<< mvpmos >>
rect 99 467 199 719
rect 265 635 365 719
<< mvndiff >>
rect 46 187 99 199
rect 46 127 54 187
rect 88 127 99 187
rect 46 115 99 127
rect 199 187 255 199
rect 199 127 210 187
rect 244 127 255 187
rect 199 115 255 127
rect 355 187 408 199
rect 355 127 366 187
rect 400 127 408 187
rect 355 115 408 127
<< mvpdiff >>
rect 46 707 99 719
rect 46 479 54 707
rect 88 479 99 707
rect 46 467 99 479
rect 199 707 265 719
rect 199 647 215 707
rect 249 647 265 707
rect 199 635 265 647
rect 365 707 418 719
rect 365 647 376 707
rect 410 647 418 707
rect 365 635 418 647
rect 199 467 249 635
<< mvndiffc >>
rect 54 127 88 187
rect 210 127 244 187
rect 366 127 400 187
<< mvpdiffc >>
rect 54 479 88 707
rect 215 647 249 707
rect 376 647 410 707
<< poly >>
rect 99 719 199 745
rect 265 719 365 745
rect 265 588 365 635
rect 265 554 298 588
rect 332 554 365 588
rect 99 271 199 467
rect 265 327 365 554
rect 99 237 132 271
rect 166 237 199 271
rect 99 199 199 237
rect 255 199 355 327
rect 99 89 199 115
rect 255 89 355 115
<< polycont >>
rect 298 554 332 588
rect 132 237 166 271
<< locali >>
rect 0 831 480 862
rect 0 797 31 831
rect 65 797 127 831
rect 161 797 223 831
rect 257 797 319 831
rect 353 797 415 831
rect 449 797 480 831
rect 0 766 480 797
rect 31 707 88 723
rect 31 479 54 707
rect 215 707 249 766
rect 215 631 249 647
rect 376 707 410 723
rect 376 588 410 647
rect 282 554 298 588
rect 332 554 410 588
rect 31 305 88 479
rect 54 237 132 271
rect 166 237 182 271
rect 54 187 88 237
rect 54 111 88 127
rect 210 187 244 203
rect 210 48 244 127
rect 366 187 449 520
rect 400 127 449 187
rect 366 111 449 127
rect 0 17 480 48
rect 0 -17 31 17
rect 65 -17 127 17
rect 161 -17 223 17
rect 257 -17 319 17
rect 353 -17 415 17
rect 449 -17 480 17
rect 0 -48 480 -17
<< viali >>
rect 31 797 65 831
rect 127 797 161 831
rect 223 797 257 831
rect 319 797 353 831
rect 415 797 449 831
rect 31 -17 65 17
rect 127 -17 161 17
rect 223 -17 257 17
rect 319 -17 353 17
rect 415 -17 449 17
<< metal1 >>
rect 0 831 480 862
rect 0 797 31 831
rect 65 797 127 831
rect 161 797 223 831
rect 257 797 319 831
rect 353 797 415 831
rect 449 797 480 831
rect 0 766 480 797
rect 0 17 480 48
rect 0 -17 31 17
rect 65 -17 127 17
rect 161 -17 223 17
rect 257 -17 319 17
rect 353 -17 415 17
rect 449 -17 480 17
rect 0 -48 480 -17
<< labels >>
rlabel metal1 0 766 480 862 0 VPWR
port 1 nsew power bidirectional
rlabel metal1 0 -48 480 48 0 VGND
port 2 nsew ground bidirectional
rlabel nwell 220 554 260 594 0 VPB
port 3 nsew power bidirectional
rlabel pwell 220 120 260 160 0 VNB
port 4 nsew ground bidirectional
rlabel locali 54 237 88 271 0 hold_low
rlabel locali 376 554 410 588 0 hold_high
rlabel locali 31 305 88 723 0 HI
port 5 nsew signal output
rlabel locali 366 111 449 520 0 LO
port 6 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 480 814
string MASKHINTS_PSDM 0 -78 480 78 0 333 480 747
string MASKHINTS_NSDM 0 78 480 333 0 747 480 881
string MASKHINTS_HVNTM 0 78 480 284
string MASKHINTS_HVI 0 0 480 814
<< end >>
