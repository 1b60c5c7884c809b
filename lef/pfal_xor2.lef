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
        RECT 0.6 1.69 0.81 2.12 ;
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
        RECT 1.33 1.69 1.54 2.12 ;
    END
  END B
  PIN B_b
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.685 1.69 2.895 2.12 ;
    END
  END B_b
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.075 2.2 4.185 2.42 ;
    END
  END Y
  PIN Y_b
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.415 1.78 4.525 2 ;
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
      RECT 3.72 0.33 3.88 0.88 ;
      RECT 0.26 0.655 0.42 3.87 ;
      RECT 0.99 0.655 1.15 2.71 ;
      RECT 1.835 0.655 1.995 2.31 ;
      RECT 2.345 0.655 2.505 2.71 ;
      RECT 3.075 0.655 3.235 2.2 ;
      RECT 4.365 0.655 4.525 1.78 ;
      RECT 4.875 0.655 5.035 2.71 ;
      RECT 5.385 0.655 5.545 2.31 ;
      RECT 6.035 0.655 6.195 2.71 ;
      RECT 6.765 0.655 6.925 3.87 ;
      RECT 4.365 2 4.525 3.09 ;
      RECT 1.785 2.31 2.045 2.52 ;
      RECT 5.335 2.31 5.595 2.52 ;
      RECT 3.075 2.42 3.235 3.09 ;
      RECT 0.99 2.71 2.505 2.92 ;
      RECT 4.875 2.71 6.195 2.92 ;
      RECT 3.72 2.83 3.88 3.87 ;
  END
END pfal_xor2

END LIBRARY
