# Written by herecov/cells/build.py from the drawn layout. Do not edit; run make lef.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO pfal_xor2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN pfal_xor2 0 0 ;
  SIZE 7.20 BY 4.20 ;
  SYMMETRY Y ;
  SITE herecov_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.57 1.69 0.78 2.12 ;
    END
  END A
  PIN A_b
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 6.375 1.69 6.585 2.12 ;
    END
  END A_b
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.3 1.69 1.51 2.12 ;
    END
  END B
  PIN B_b
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.655 1.69 2.865 2.12 ;
    END
  END B_b
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.045 2.2 4.155 2.42 ;
    END
  END Y
  PIN Y_b
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.385 1.78 4.495 2 ;
    END
  END Y_b
  PIN PCK
    DIRECTION INPUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.87 7.2 4.11 ;
    END
  END PCK
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 0.09 7.2 0.33 ;
    END
  END VSS
  PIN VDC
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal2 ;
        RECT 0 0.52 7.2 0.72 ;
    END
  END VDC
  OBS
    LAYER Metal1 ;
      RECT 3.69 0.33 3.85 0.88 ;
      RECT 1.805 0.62 1.965 2.31 ;
      RECT 2.315 0.62 2.475 2.71 ;
      RECT 3.045 0.62 3.205 2.2 ;
      RECT 4.335 0.62 4.495 1.78 ;
      RECT 4.845 0.62 5.005 2.71 ;
      RECT 5.355 0.62 5.515 2.31 ;
      RECT 0.23 0.72 0.39 3.87 ;
      RECT 0.96 0.72 1.12 2.71 ;
      RECT 6.035 0.72 6.195 2.71 ;
      RECT 6.765 0.72 6.925 3.87 ;
      RECT 4.335 2 4.495 3.09 ;
      RECT 1.755 2.31 2.015 2.52 ;
      RECT 5.305 2.31 5.565 2.52 ;
      RECT 3.045 2.42 3.205 3.09 ;
      RECT 0.96 2.71 2.475 2.92 ;
      RECT 4.845 2.71 6.195 2.92 ;
      RECT 3.69 2.83 3.85 3.87 ;
  END
END pfal_xor2

END LIBRARY
