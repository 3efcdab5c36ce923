VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN block_supply_joined ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 3680 4080 ) ;
ROW ROW_0 totalizer_12t 0 0 N DO 8 BY 1 STEP 460 0 ;
COMPONENTS 5 ;
    - tap0 TAP + FIXED ( 0 0 ) N ;
    - inv0 INV_1 + PLACED ( 460 0 ) N ;
    - fill0 FILL2 + SOURCE DIST + PLACED ( 1840 0 ) N ;
    - fill1 FILL1 + SOURCE DIST + PLACED ( 2760 0 ) N ;
    - tap1 TAP + FIXED ( 3220 0 ) N ;
END COMPONENTS
SPECIALNETS 2 ;
    - VDD ( * VPWR ) ( * VPB ) + USE POWER
      + ROUTED met1 480 + SHAPE FOLLOWPIN ( 0 4080 ) ( 3680 4080 ) ;
    - VSS ( * VGND ) ( * VNB ) + USE GROUND
      + ROUTED met1 480 + SHAPE FOLLOWPIN ( 0 0 ) ( 3680 0 ) ;
END SPECIALNETS
END DESIGN
