# Written by herecov/cells/build.py from the drawn layout. Do not edit; run make lef.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO pfal_buf
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN pfal_buf 0 0 ;
  SIZE 3.84 BY 4.20 ;
  SYMMETRY Y ;
  SITE herecov_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.78 1.69 0.99 2.12 ;
    END
  END A
  PIN A_b
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.85 1.69 3.06 2.12 ;
    END
  END A_b
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.195 2.2 2.305 2.42 ;
    END
  END Y
  PIN Y_b
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.535 1.78 2.645 2 ;
    END
  END Y_b
  PIN PCK
    DIRECTION INPUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.87 3.84 4.11 ;
    END
  END PCK
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 0.09 3.84 0.33 ;
    END
  END VSS
  PIN VDC
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal2 ;
        RECT 0 0.52 3.84 0.72 ;
    END
  END VDC
  OBS
    LAYER Metal1 ;
      RECT 1.84 0.33 2 0.88 ;
      RECT 0.415 0.72 0.575 3.87 ;
      RECT 1.195 0.72 1.355 2.2 ;
      RECT 2.485 0.72 2.645 1.78 ;
      RECT 3.265 0.72 3.425 3.87 ;
      RECT 0.755 1.91 0.78 2.12 ;
      RECT 0.99 1.91 1.015 2.12 ;
      RECT 2.825 1.91 2.85 2.12 ;
      RECT 3.06 1.91 3.085 2.12 ;
      RECT 2.485 2 2.645 3.09 ;
      RECT 1.195 2.42 1.355 3.09 ;
      RECT 1.84 2.83 2 3.87 ;
  END
END pfal_buf

END LIBRARY
