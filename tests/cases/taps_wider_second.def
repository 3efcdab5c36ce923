VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN taps_case ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 60000 20000 ) ;
ROW ROW_0 totalizer_12t 0 0 N DO 100 BY 1 STEP 460 0 ;
ROW ROW_1 totalizer_12t 0 4080 FS DO 100 BY 1 STEP 460 0 ;
COMPONENTS 4 ;
    - tap0 TAP + SOURCE DIST + FIXED ( 12000 0 ) N ;
    - tap1 TAP + SOURCE DIST + FIXED ( 34000 0 ) N ;
    - tap2 TAP + SOURCE DIST + FIXED ( 10000 4080 ) FS ;
    - tap3 TAP + SOURCE DIST + FIXED ( 36000 4080 ) FS ;
END COMPONENTS
END DESIGN
