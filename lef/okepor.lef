# written by layout/okepor_lef.py from build/gds/okepor.gds
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO okepor
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN okepor 0 0 ;
  SIZE 150.84 BY 103.06 ;
  SYMMETRY X Y ;
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal2 ;
        RECT 118.74 0 119.04 0.3 ;
    END
  END vdd
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal2 ;
        RECT 118.14 0 118.44 0.3 ;
    END
  END vss
  PIN reset_n
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 119.34 0 119.64 0.3 ;
    END
  END reset_n
  OBS
    LAYER Metal1 ;
      RECT 0 0 150.84 103.06 ;
    LAYER Metal2 ;
      RECT 0 0 118.14 0.3 ;
      RECT 118.44 0 118.74 0.3 ;
      RECT 119.04 0 119.34 0.3 ;
      RECT 119.64 0 150.84 103.06 ;
      RECT 0 0.3 119.64 103.06 ;
  END
END okepor

END LIBRARY
