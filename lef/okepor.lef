# written by layout/okepor_lef.py from build/gds/okepor.gds
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO okepor
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN okepor 0 0 ;
  SIZE 288.29 BY 104.26 ;
  SYMMETRY X Y ;
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal2 ;
        RECT 255.68 0 255.98 0.3 ;
    END
  END vdd
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal2 ;
        RECT 255.08 0 255.38 0.3 ;
    END
  END vss
  PIN reset_n
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 256.28 0 256.58 0.3 ;
    END
  END reset_n
  PIN por
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 256.88 0 257.18 0.3 ;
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
      RECT 0 0 288.29 104.26 ;
    LAYER Metal2 ;
      RECT 0 0 66.8 0.3 ;
      RECT 67.1 0 255.08 0.3 ;
      RECT 255.38 0 255.68 0.3 ;
      RECT 255.98 0 256.28 0.3 ;
      RECT 256.58 0 256.88 0.3 ;
      RECT 257.18 0 288.29 104.26 ;
      RECT 0 0.3 257.18 104.26 ;
  END
END okepor

END LIBRARY
