# ----------------------------------------------------------------------------
# output_delay.lef  one layer and the two cells of the delay case
# ----------------------------------------------------------------------------
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

UNITS
  DATABASE MICRONS 1000 ;
END UNITS

MANUFACTURINGGRID 0.005 ;

SITE core
  CLASS CORE ;
  SIZE 0.5 BY 4.0 ;
END core

LAYER Metal1
  TYPE ROUTING ;
  DIRECTION HORIZONTAL ;
  PITCH 0.5 ;
  WIDTH 0.2 ;
END Metal1

MACRO flop
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 4.0 BY 4.0 ;
  SITE core ;
  PIN CK
    DIRECTION INPUT ;
    USE CLOCK ;
    PORT
      LAYER Metal1 ;
        RECT 0.0 0.0 0.2 0.2 ;
    END
  END CK
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.0 0.0 1.2 0.2 ;
    END
  END D
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.0 0.0 2.2 0.2 ;
    END
  END Q
END flop

MACRO buffer
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 2.0 BY 4.0 ;
  SITE core ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.0 0.0 0.2 0.2 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.0 0.0 1.2 0.2 ;
    END
  END Y
END buffer

END LIBRARY
