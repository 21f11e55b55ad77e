magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect 0 333 960 921
<< pwell >>
rect 0 0 960 333
<< mvnmos >>
rect 99 115 239 199
rect 305 115 445 247
rect 501 115 641 247
rect 697 115 837 247
<< mvpmos >>
rect 99 551 239 719
rect 305 455 445 719
rect 501 455 641 719
rect 697 455 837 719
<< mvndiff >>
rect 254 199 305 247
rect 46 187 99 199
rect 46 127 54 187
rect 88 127 99 187
rect 46 115 99 127
rect 239 187 305 199
rect 239 127 255 187
rect 289 127 305 187
rect 239 115 305 127
rect 445 235 501 247
rect 445 127 456 235
rect 490 127 501 235
rect 445 115 501 127
rect 641 235 697 247
rect 641 127 652 235
rect 686 127 697 235
rect 641 115 697 127
rect 837 235 890 247
rect 837 127 848 235
rect 882 127 890 235
rect 837 115 890 127
<< mvpdiff >>
rect 46 707 99 719
rect 46 563 54 707
rect 88 563 99 707
rect 46 551 99 563
rect 239 707 305 719
rect 239 563 255 707
rect 289 563 305 707
rect 239 551 305 563
rect 254 455 305 551
rect 445 707 501 719
rect 445 467 456 707
rect 490 467 501 707
rect 445 455 501 467
rect 641 707 697 719
rect 641 467 652 707
rect 686 467 697 707
rect 641 455 697 467
rect 837 707 890 719
rect 837 467 848 707
rect 882 467 890 707
rect 837 455 890 467
<< mvndiffc >>
rect 54 127 88 187
rect 255 127 289 187
rect 456 127 490 235
rect 652 127 686 235
rect 848 127 882 235
<< mvpdiffc >>
rect 54 563 88 707
rect 255 563 289 707
rect 456 467 490 707
rect 652 467 686 707
rect 848 467 882 707
<< poly >>
rect 99 719 239 745
rect 305 719 445 745
rect 501 719 641 745
rect 697 719 837 745
rect 99 352 239 551
rect 99 318 152 352
rect 186 318 239 352
rect 99 199 239 318
rect 305 329 445 455
rect 501 329 641 455
rect 697 329 837 455
rect 305 319 837 329
rect 305 285 358 319
rect 392 285 837 319
rect 305 275 837 285
rect 305 247 445 275
rect 501 247 641 275
rect 697 247 837 275
rect 99 89 239 115
rect 305 89 445 115
rect 501 89 641 115
rect 697 89 837 115
<< polycont >>
rect 152 318 186 352
rect 358 285 392 319
<< locali >>
rect 0 831 960 862
rect 0 797 31 831
rect 65 797 127 831
rect 161 797 223 831
rect 257 797 319 831
rect 353 797 415 831
rect 449 797 511 831
rect 545 797 607 831
rect 641 797 703 831
rect 737 797 799 831
rect 833 797 895 831
rect 929 797 960 831
rect 0 766 960 797
rect 54 707 88 723
rect 54 284 88 563
rect 255 707 289 766
rect 255 547 289 563
rect 456 707 490 723
rect 456 352 490 467
rect 652 707 686 766
rect 652 451 686 467
rect 848 707 882 723
rect 848 352 882 467
rect 127 318 152 352
rect 186 318 202 352
rect 358 319 392 335
rect 358 284 392 285
rect 54 250 392 284
rect 456 318 929 352
rect 54 187 88 250
rect 456 235 490 318
rect 54 111 88 127
rect 255 187 289 203
rect 255 48 289 127
rect 456 111 490 127
rect 652 235 686 251
rect 652 48 686 127
rect 848 235 882 318
rect 848 111 882 127
rect 0 17 960 48
rect 0 -17 31 17
rect 65 -17 127 17
rect 161 -17 223 17
rect 257 -17 319 17
rect 353 -17 415 17
rect 449 -17 511 17
rect 545 -17 607 17
rect 641 -17 703 17
rect 737 -17 799 17
rect 833 -17 895 17
rect 929 -17 960 17
rect 0 -48 960 -17
<< viali >>
rect 31 797 65 831
rect 127 797 161 831
rect 223 797 257 831
rect 319 797 353 831
rect 415 797 449 831
rect 511 797 545 831
rect 607 797 641 831
rect 703 797 737 831
rect 799 797 833 831
rect 895 797 929 831
rect 31 -17 65 17
rect 127 -17 161 17
rect 223 -17 257 17
rect 319 -17 353 17
rect 415 -17 449 17
rect 511 -17 545 17
rect 607 -17 641 17
rect 703 -17 737 17
rect 799 -17 833 17
rect 895 -17 929 17
<< metal1 >>
rect 0 831 960 862
rect 0 797 31 831
rect 65 797 127 831
rect 161 797 223 831
rect 257 797 319 831
rect 353 797 415 831
rect 449 797 511 831
rect 545 797 607 831
rect 641 797 703 831
rect 737 797 799 831
rect 833 797 895 831
rect 929 797 960 831
rect 0 766 960 797
rect 0 17 960 48
rect 0 -17 31 17
rect 65 -17 127 17
rect 161 -17 223 17
rect 257 -17 319 17
rect 353 -17 415 17
rect 449 -17 511 17
rect 545 -17 607 17
rect 641 -17 703 17
rect 737 -17 799 17
rect 833 -17 895 17
rect 929 -17 960 17
rect 0 -48 960 -17
<< labels >>
rlabel metal1 0 766 960 862 0 VPWR
port 1 nsew power bidirectional
rlabel metal1 0 -48 960 48 0 VGND
port 2 nsew ground bidirectional
rlabel nwell 460 554 500 594 0 VPB
port 3 nsew power bidirectional
rlabel pwell 460 120 500 160 0 VNB
port 4 nsew ground bidirectional
rlabel locali 54 250 88 284 0 middle
rlabel locali 127 318 186 352 0 A
port 5 nsew signal input
rlabel locali 848 318 929 352 0 X
port 6 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 960 814
string MASKHINTS_PSDM 0 -78 960 78 0 333 960 747
string MASKHINTS_NSDM 0 78 960 333 0 747 960 881
string MASKHINTS_HVNTM 0 78 960 284
string MASKHINTS_HVI 0 0 960 814
<< end >>
