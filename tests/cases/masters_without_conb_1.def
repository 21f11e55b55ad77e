# The row of masters_exact.def without its conb_1

VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN masters_case ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 14400 4070 ) ;
COMPONENTS 6 ;
    - tap_0 caloxa__tap_1 + PLACED ( 0 0 ) N ;
    - invert caloxa__inv_1 + PLACED ( 480 0 ) N ;
    - drive caloxa__buf_2 + PLACED ( 2400 0 ) N ;
    - tap_1 caloxa__tap_1 + PLACED ( 5280 0 ) N ;
    - root caloxa__clkbuf_4 + PLACED ( 5760 0 ) N ;
    - tap_2 caloxa__tap_1 + PLACED ( 13920 0 ) N ;
END COMPONENTS
END DESIGN
