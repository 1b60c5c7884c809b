# Written by herecov/cells/build.py from the drawn layout. Do not edit; run make lef.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO pfal_buf
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN pfal_buf 0 0 ;
  SIZE 3.36 BY 4.20 ;
  SYMMETRY Y ;
  SITE herecov_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.56 1.455 0.77 1.905 ;
    END
  END A
  PIN A_b
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.58 1.455 2.79 1.905 ;
    END
  END A_b
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.95 2.2 2.06 2.42 ;
    END
  END Y
  PIN Y_b
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.29 1.78 2.4 2 ;
    END
  END Y_b
  PIN PCK
    DIRECTION INPUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.87 3.36 4.11 ;
    END
  END PCK
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 0.09 3.36 0.33 ;
    END
  END VSS
  PIN VDC
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal2 ;
        RECT 0 0.52 3.36 0.72 ;
    END
  END VDC
  OBS
    LAYER Metal1 ;
      RECT 1.595 0.33 1.755 0.88 ;
      RECT 0.22 0.72 0.38 3.87 ;
      RECT 0.95 0.72 1.11 2.2 ;
      RECT 2.24 0.72 2.4 1.78 ;
      RECT 2.97 0.72 3.13 3.87 ;
      RECT 2.24 2 2.4 3.09 ;
      RECT 0.95 2.42 1.11 3.09 ;
      RECT 1.595 2.83 1.755 3.87 ;
  END
END pfal_buf

END LIBRARY
