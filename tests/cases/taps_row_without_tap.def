VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN taps_case ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 60000 20000 ) ;
ROW ROW_0 totalizer_12t 0 0 N DO 100 BY 1 STEP 460 0 ;
ROW ROW_1 totalizer_12t 0 4080 FS DO 100 BY 1 STEP 460 0 ;
COMPONENTS 2 ;
    - end0 TAP + SOURCE DIST + FIXED ( 14000 0 ) N ;
    - mid0 TAP + SOURCE DIST + FIXED ( 40000 0 ) N ;
END COMPONENTS
END DESIGN
