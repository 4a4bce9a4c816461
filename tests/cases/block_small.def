VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN odcml_block ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 49600 55080 ) ;
ROW ROW_0 odcml_site 4800 4800 N DO 83 BY 1 STEP 480 0 ;
ROW ROW_1 odcml_site 4800 27480 FS DO 83 BY 1 STEP 480 0 ;
VIAS 4 ;
    - via3_4_3000_960_2_6_480_480 + VIARULE via3Array + CUTSIZE 190 190  + LAYERS Metal3 Via3 Metal4  + CUTSPACING 290 290  + ENCLOSURE 50 145 5 50  + ROWCOL 2 6  ;
    - via4_5_3000_960_2_6_480_480 + VIARULE via4Array + CUTSIZE 190 190  + LAYERS Metal4 Via4 Metal5  + CUTSPACING 290 290  + ENCLOSURE 5 50 50 5  + ROWCOL 2 6  ;
    - via5_6_3000_960_1_3_840_840 + VIARULE viaTop1Array + CUTSIZE 420 420  + LAYERS Metal5 TopVia1 TopMetal1  + CUTSPACING 420 420  + ENCLOSURE 100 100 450 420  + ROWCOL 1 3  ;
    - via5_6_3000_3000_3_3_840_840 + VIARULE viaTop1Array + CUTSIZE 420 420  + LAYERS Metal5 TopVia1 TopMetal1  + CUTSPACING 420 420  + ENCLOSURE 100 450 450 420  + ROWCOL 3 3  ;
END VIAS
COMPONENTS 2 ;
    - buf_1_0 odcml_buf_1 + PLACED ( 4800 4800 ) N ;
    - bias_1 odcml_bias_1 + FIXED ( 4800 27480 ) FS ;
END COMPONENTS
SPECIALNETS 3 ;
    - VB ( * VB ) + USE POWER
      + ROUTED TopMetal1 3000 + SHAPE STRIPE ( 34000 3300 ) ( 34000 51540 )
      NEW Metal3 960 + SHAPE STRIPE ( 4800 16140 ) ( 44800 16140 )
      NEW Metal3 960 + SHAPE STRIPE ( 4800 38820 ) ( 44800 38820 )
      NEW Metal5 0 + SHAPE STRIPE ( 34000 16140 ) via5_6_3000_960_1_3_840_840
      NEW Metal4 0 + SHAPE STRIPE ( 34000 16140 ) via4_5_3000_960_2_6_480_480
      NEW Metal3 0 + SHAPE STRIPE ( 34000 16140 ) via3_4_3000_960_2_6_480_480
      NEW Metal5 0 + SHAPE STRIPE ( 34000 38820 ) via5_6_3000_960_1_3_840_840
      NEW Metal4 0 + SHAPE STRIPE ( 34000 38820 ) via4_5_3000_960_2_6_480_480
      NEW Metal3 0 + SHAPE STRIPE ( 34000 38820 ) via3_4_3000_960_2_6_480_480 ;
    - VCC ( * VCC ) + USE POWER
      + ROUTED TopMetal1 3000 + SHAPE STRIPE ( 29200 3300 ) ( 29200 51540 )
      NEW Metal5 3000 + SHAPE FOLLOWPIN ( 4800 27480 ) ( 44800 27480 )
      NEW Metal5 0 + SHAPE STRIPE ( 29200 27480 ) via5_6_3000_3000_3_3_840_840 ;
    - VEE ( * VEE ) + USE GROUND
      + ROUTED TopMetal1 3000 + SHAPE STRIPE ( 40000 3300 ) ( 40000 51540 )
      NEW Metal5 3000 + SHAPE FOLLOWPIN ( 4800 4800 ) ( 44800 4800 )
      NEW Metal5 3000 + SHAPE FOLLOWPIN ( 4800 50160 ) ( 44800 50160 )
      NEW Metal5 0 + SHAPE STRIPE ( 40000 4800 ) via5_6_3000_3000_3_3_840_840
      NEW Metal5 0 + SHAPE STRIPE ( 40000 50160 ) via5_6_3000_3000_3_3_840_840 ;
END SPECIALNETS
END DESIGN
