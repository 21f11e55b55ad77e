magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect 0 333 1152 921
<< pwell >>
rect 0 0 1152 333
<< mvnmos >>
rect 99 115 245 247
rect 301 115 447 247
rect 503 115 649 247
rect 705 115 851 247
rect 907 115 1053 247
<< mvpmos >>
rect 145 455 245 719
rect 301 455 401 719
rect 457 455 557 719
rect 613 455 713 719
rect 769 455 869 719
<< mvndiff >>
rect 46 235 99 247
rect 46 127 54 235
rect 88 127 99 235
rect 46 115 99 127
rect 245 200 301 247
rect 245 127 256 200
rect 290 127 301 200
rect 245 115 301 127
rect 447 235 503 247
rect 447 127 458 235
rect 492 127 503 235
rect 447 115 503 127
rect 649 235 705 247
rect 649 127 660 235
rect 694 127 705 235
rect 649 115 705 127
rect 851 235 907 247
rect 851 127 862 235
rect 896 127 907 235
rect 851 115 907 127
rect 1053 235 1106 247
rect 1053 127 1064 235
rect 1098 127 1106 235
rect 1053 115 1106 127
<< mvpdiff >>
rect 92 707 145 719
rect 92 467 100 707
rect 134 467 145 707
rect 92 455 145 467
rect 245 707 301 719
rect 245 467 256 707
rect 290 467 301 707
rect 245 455 301 467
rect 401 707 457 719
rect 401 467 412 707
rect 446 467 457 707
rect 401 455 457 467
rect 557 707 613 719
rect 557 467 568 707
rect 602 467 613 707
rect 557 455 613 467
rect 713 707 769 719
rect 713 467 724 707
rect 758 467 769 707
rect 713 455 769 467
rect 869 707 922 719
rect 869 467 880 707
rect 914 467 922 707
rect 869 455 922 467
<< mvndiffc >>
rect 54 127 88 235
rect 256 127 290 200
rect 458 127 492 235
rect 660 127 694 235
rect 862 127 896 235
rect 1064 127 1098 235
<< mvpdiffc >>
rect 100 467 134 707
rect 256 467 290 707
rect 412 467 446 707
rect 568 467 602 707
rect 724 467 758 707
rect 880 467 914 707
<< poly >>
rect 145 719 245 745
rect 301 719 401 745
rect 457 719 557 745
rect 613 719 713 745
rect 769 719 869 745
rect 145 352 245 455
rect 145 327 184 352
rect 99 318 184 327
rect 218 318 245 352
rect 99 247 245 318
rect 301 329 401 455
rect 457 329 557 455
rect 613 329 713 455
rect 769 329 869 455
rect 301 319 1053 329
rect 301 285 334 319
rect 368 285 1053 319
rect 301 275 1053 285
rect 301 247 447 275
rect 503 247 649 275
rect 705 247 851 275
rect 907 247 1053 275
rect 99 89 245 115
rect 301 89 447 115
rect 503 89 649 115
rect 705 89 851 115
rect 907 89 1053 115
<< polycont >>
rect 184 318 218 352
rect 334 285 368 319
<< locali >>
rect 0 831 1152 862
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
rect 929 797 991 831
rect 1025 797 1087 831
rect 1121 797 1152 831
rect 0 766 1152 797
rect 100 707 134 723
rect 100 284 134 467
rect 256 707 290 766
rect 256 451 290 467
rect 412 707 446 723
rect 412 352 446 467
rect 568 707 602 766
rect 568 451 602 467
rect 724 707 758 723
rect 724 352 758 467
rect 880 707 914 766
rect 880 451 914 467
rect 168 318 184 352
rect 218 318 257 352
rect 334 319 368 335
rect 412 318 929 352
rect 334 284 368 285
rect 54 250 368 284
rect 54 235 88 250
rect 458 235 492 318
rect 54 111 88 127
rect 256 200 290 216
rect 256 48 290 127
rect 458 111 492 127
rect 660 235 694 251
rect 660 48 694 127
rect 862 235 896 318
rect 862 111 896 127
rect 1064 235 1098 251
rect 1064 48 1098 127
rect 0 17 1152 48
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
rect 929 -17 991 17
rect 1025 -17 1087 17
rect 1121 -17 1152 17
rect 0 -48 1152 -17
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
rect 991 797 1025 831
rect 1087 797 1121 831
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
rect 991 -17 1025 17
rect 1087 -17 1121 17
<< metal1 >>
rect 0 831 1152 862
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
rect 929 797 991 831
rect 1025 797 1087 831
rect 1121 797 1152 831
rect 0 766 1152 797
rect 0 17 1152 48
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
rect 929 -17 991 17
rect 1025 -17 1087 17
rect 1121 -17 1152 17
rect 0 -48 1152 -17
<< labels >>
rlabel metal1 0 766 1152 862 0 VPWR
port 1 nsew power bidirectional
rlabel metal1 0 -48 1152 48 0 VGND
port 2 nsew ground bidirectional
rlabel nwell 556 554 596 594 0 VPB
port 3 nsew power bidirectional
rlabel pwell 556 120 596 160 0 VNB
port 4 nsew ground bidirectional
rlabel locali 54 250 88 284 0 middle
rlabel locali 184 318 257 352 0 A
port 5 nsew signal input
rlabel locali 862 318 929 352 0 X
port 6 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 1152 814
string MASKHINTS_PSDM 0 -78 1152 78 0 333 1152 747
string MASKHINTS_NSDM 0 78 1152 333 0 747 1152 881
string MASKHINTS_HVNTM 0 78 1152 284
string MASKHINTS_HVI 0 0 1152 814
<< end >>
