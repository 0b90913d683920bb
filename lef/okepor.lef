# written by layout/okepor_lef.py from build/gds/okepor.gds
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO okepor
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN okepor 0 0 ;
  SIZE 283.73 BY 104.26 ;
  SYMMETRY X Y ;
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal2 ;
        RECT 251.12 0 251.42 0.3 ;
    END
  END vdd
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal2 ;
        RECT 250.52 0 250.82 0.3 ;
    END
  END vss
  PIN reset_n
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 251.72 0 252.02 0.3 ;
    END
  END reset_n
  PIN por
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 252.32 0 252.62 0.3 ;
    END
  END por
  PIN bod_n
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 66.8 0 67.1 0.3 ;
    END
  END bod_n
  OBS
    LAYER Metal1 ;
      RECT 0 0 283.73 104.26 ;
    LAYER Metal2 ;
      RECT 0 0 66.8 0.3 ;
      RECT 67.1 0 250.52 0.3 ;
      RECT 250.82 0 251.12 0.3 ;
      RECT 251.42 0 251.72 0.3 ;
      RECT 252.02 0 252.32 0.3 ;
      RECT 252.62 0 283.73 104.26 ;
      RECT 0 0.3 252.62 104.26 ;
  END
END okepor

END LIBRARY
