# Written by herecov/cells/build.py from the drawn layout. Do not edit; run make lef.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO pfal_xor2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN pfal_xor2 0 0 ;
  SIZE 6.72 BY 4.20 ;
  SYMMETRY Y ;
  SITE herecov_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.56 2.96 0.77 3.41 ;
    END
  END A
  PIN A_b
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 5.92 2.96 6.13 3.41 ;
    END
  END A_b
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.07 2.96 1.28 3.41 ;
    END
  END B
  PIN B_b
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.14 1.69 4.35 2.14 ;
    END
  END B_b
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.51 2.2 3.62 2.42 ;
    END
  END Y
  PIN Y_b
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.85 1.78 3.96 2 ;
    END
  END Y_b
  PIN PCK
    DIRECTION INPUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.87 6.72 4.11 ;
    END
  END PCK
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 0.09 6.72 0.33 ;
    END
  END VSS
  PIN VDC
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal2 ;
        RECT 0 0.52 6.72 0.72 ;
    END
  END VDC
  OBS
    LAYER Metal1 ;
      RECT 3.155 0.33 3.315 0.88 ;
      RECT 0.22 0.655 0.38 3.87 ;
      RECT 0.84 0.655 1 2.62 ;
      RECT 1.49 0.655 1.65 2.44 ;
      RECT 2 0.655 2.16 2.62 ;
      RECT 2.51 0.655 2.67 2.2 ;
      RECT 3.8 0.655 3.96 1.78 ;
      RECT 4.53 0.655 4.69 2.62 ;
      RECT 5.04 0.655 5.2 2.44 ;
      RECT 5.69 0.655 5.85 2.62 ;
      RECT 6.31 0.655 6.47 3.87 ;
      RECT 3.8 2 3.96 3.09 ;
      RECT 2.51 2.42 2.67 3.09 ;
      RECT 0.84 2.62 2.16 2.78 ;
      RECT 4.53 2.62 5.85 2.78 ;
      RECT 3.155 2.83 3.315 3.87 ;
  END
END pfal_xor2

END LIBRARY
