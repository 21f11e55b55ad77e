magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect 0 333 1152 921
<< pwell >>
rect 0 0 1152 333
<< mvnmos >>
rect 99 115 243 223
rect 299 115 443 223
rect 499 115 643 223
rect 699 115 843 223
rect 899 115 1043 223
<< mvpmos >>
rect 143 449 243 719
rect 299 449 399 719
rect 455 449 555 719
rect 611 449 711 719
rect 767 449 867 719
<< mvndiff >>
rect 46 211 99 223
rect 46 127 54 211
rect 88 127 99 211
rect 46 115 99 127
rect 243 198 299 223
rect 243 127 254 198
rect 288 127 299 198
rect 243 115 299 127
rect 443 211 499 223
rect 443 127 454 211
rect 488 127 499 211
rect 443 115 499 127
rect 643 211 699 223
rect 643 127 654 211
rect 688 127 699 211
rect 643 115 699 127
rect 843 211 899 223
rect 843 127 854 211
rect 888 127 899 211
rect 843 115 899 127
rect 1043 211 1096 223
rect 1043 127 1054 211
rect 1088 127 1096 211
rect 1043 115 1096 127
<< mvpdiff >>
rect 90 707 143 719
rect 90 461 98 707
rect 132 461 143 707
rect 90 449 143 461
rect 243 707 299 719
rect 243 461 254 707
rect 288 461 299 707
rect 243 449 299 461
rect 399 707 455 719
rect 399 461 410 707
rect 444 461 455 707
rect 399 449 455 461
rect 555 707 611 719
rect 555 461 566 707
rect 600 461 611 707
rect 555 449 611 461
rect 711 707 767 719
rect 711 461 722 707
rect 756 461 767 707
rect 711 449 767 461
rect 867 707 920 719
rect 867 461 878 707
rect 912 461 920 707
rect 867 449 920 461
<< mvndiffc >>
rect 54 127 88 211
rect 254 127 288 198
rect 454 127 488 211
rect 654 127 688 211
rect 854 127 888 211
rect 1054 127 1088 211
<< mvpdiffc >>
rect 98 461 132 707
rect 254 461 288 707
rect 410 461 444 707
rect 566 461 600 707
rect 722 461 756 707
rect 878 461 912 707
<< poly >>
rect 143 719 243 745
rect 299 719 399 745
rect 455 719 555 745
rect 611 719 711 745
rect 767 719 867 745
rect 143 350 243 449
rect 143 327 182 350
rect 99 316 182 327
rect 216 316 243 350
rect 99 223 243 316
rect 299 329 399 449
rect 455 329 555 449
rect 611 329 711 449
rect 767 329 867 449
rect 299 319 1043 329
rect 299 285 332 319
rect 366 285 1043 319
rect 299 275 1043 285
rect 299 223 443 275
rect 499 223 643 275
rect 699 223 843 275
rect 899 223 1043 275
rect 99 89 243 115
rect 299 89 443 115
rect 499 89 643 115
rect 699 89 843 115
rect 899 89 1043 115
<< polycont >>
rect 182 316 216 350
rect 332 285 366 319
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
rect 98 707 132 723
rect 98 282 132 461
rect 254 707 288 766
rect 254 445 288 461
rect 410 707 444 723
rect 410 350 444 461
rect 566 707 600 766
rect 566 445 600 461
rect 722 707 756 723
rect 722 350 756 461
rect 878 707 912 766
rect 878 445 912 461
rect 166 316 182 350
rect 216 316 257 350
rect 332 319 366 335
rect 410 316 929 350
rect 332 282 366 285
rect 54 248 366 282
rect 54 211 88 248
rect 54 111 88 127
rect 254 198 288 214
rect 254 48 288 127
rect 454 211 488 316
rect 454 111 488 127
rect 654 211 688 227
rect 654 48 688 127
rect 854 211 888 316
rect 854 111 888 127
rect 1054 211 1088 227
rect 1054 48 1088 127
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
rlabel locali 54 248 88 282 0 middle
rlabel locali 182 316 257 350 0 A
port 5 nsew signal input
rlabel locali 854 316 929 350 0 X
port 6 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 1152 814
string MASKHINTS_PSDM 0 -78 1152 78 0 333 1152 747
string MASKHINTS_NSDM 0 78 1152 333 0 747 1152 881
string MASKHINTS_HVNTM 0 78 1152 284
string MASKHINTS_HVI 0 0 1152 814
<< end >>
