# The rows of area_rows.def with one filler lost and twelve components still declared

VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN area_case ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 7680 16280 ) ;
ROW ROW_0 caloxa_site 960 4070 N DO 12 BY 1 STEP 480 0 ;
ROW ROW_1 caloxa_site 960 8140 FS DO 12 BY 1 STEP 480 0 ;
COMPONENTS 12 ;
    - PHY_EDGE_ROW_0_Left_2 caloxa__tap_1 + SOURCE DIST + FIXED ( 960 4070 ) N ;
    - PHY_EDGE_ROW_0_Right_0 caloxa__tap_1 + SOURCE DIST + FIXED ( 6240 4070 ) FN ;
    - PHY_EDGE_ROW_1_Left_3 caloxa__tap_1 + SOURCE DIST + FIXED ( 960 8140 ) FS ;
    - PHY_EDGE_ROW_1_Right_1 caloxa__tap_1 + SOURCE DIST + FIXED ( 6240 8140 ) S ;
    - FILLER_1_6 caloxa__tap_1 + SOURCE DIST + PLACED ( 3840 8140 ) FS ;
    - FILLER_1_7 caloxa__tap_1 + SOURCE DIST + PLACED ( 4320 8140 ) FS ;
    - FILLER_1_8 caloxa__tap_1 + SOURCE DIST + PLACED ( 4800 8140 ) FS ;
    - FILLER_1_9 caloxa__tap_1 + SOURCE DIST + PLACED ( 5280 8140 ) FS ;
    - drive caloxa__buf_2
      + PLACED ( 3360 4070 ) N ;
    - invert caloxa__inv_1 + PLACED ( 1440 4070 ) N ;
    - tie caloxa__conb_1 + PLACED ( 1440 8140 ) FS ;
END COMPONENTS
END DESIGN
