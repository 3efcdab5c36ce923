VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN block_foreign_filler ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 3680 4080 ) ;
ROW ROW_0 totalizer_12t 0 0 N DO 8 BY 1 STEP 460 0 ;
COMPONENTS 5 ;
    - tap0 TAP + FIXED ( 0 0 ) N ;
    - inv0 INV_1 + PLACED ( 460 0 ) N ;
    - fill0 FILL2 + SOURCE DIST + PLACED ( 1840 0 ) N ;
    - fill1 FILL3 + SOURCE DIST + PLACED ( 2760 0 ) N ;
    - tap1 TAP + FIXED ( 3220 0 ) N ;
END COMPONENTS
END DESIGN
