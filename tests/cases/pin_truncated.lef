VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ON_CROSSING
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 1.38 BY 4.08 ;
  SITE totalizer_12t ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.605 1.7 0.69 2.04 ;
        RECT 0.69 1.7 0.775 2.04 ;
    END
