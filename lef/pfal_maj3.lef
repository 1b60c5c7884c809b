# Written by herecov/cells/build.py from the drawn layout. Do not edit; run make lef.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO pfal_maj3
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN pfal_maj3 0 0 ;
  SIZE 9.12 BY 4.20 ;
  SYMMETRY Y ;
  SITE herecov_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.725 2.96 0.935 3.41 ;
    END
  END A
  PIN A_b
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 8.185 2.96 8.395 3.41 ;
    END
  END A_b
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.235 2.96 1.445 3.41 ;
    END
  END B
  PIN B_b
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 7.675 2.96 7.885 3.41 ;
    END
  END B_b
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.745 2.96 1.955 3.41 ;
    END
  END C
  PIN C_b
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 7.165 2.96 7.375 3.41 ;
    END
  END C_b
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.835 2.2 4.945 2.42 ;
    END
  END Y
  PIN Y_b
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.175 1.78 5.285 2 ;
    END
  END Y_b
  PIN PCK
    DIRECTION INPUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.87 9.12 4.11 ;
    END
  END PCK
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 0.09 9.12 0.33 ;
    END
  END VSS
  PIN VDC
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal2 ;
        RECT 0 0.52 9.12 0.72 ;
    END
  END VDC
  OBS
    LAYER Metal1 ;
      RECT 4.48 0.33 4.64 0.88 ;
      RECT 3.835 0.62 3.995 2.2 ;
      RECT 5.125 0.62 5.285 1.78 ;
      RECT 0.385 0.705 0.545 3.87 ;
      RECT 1.005 0.705 1.165 1.645 ;
      RECT 1.515 0.705 1.675 2.62 ;
      RECT 2.025 0.705 2.185 2.28 ;
      RECT 2.675 0.705 2.835 2.1 ;
      RECT 3.325 0.705 3.485 2.28 ;
      RECT 5.635 0.705 5.795 2.28 ;
      RECT 6.285 0.705 6.445 2.1 ;
      RECT 6.935 0.705 7.095 2.28 ;
      RECT 7.445 0.705 7.605 2.78 ;
      RECT 7.955 0.705 8.115 1.645 ;
      RECT 8.575 0.705 8.735 3.87 ;
      RECT 5.125 2 5.285 2.62 ;
      RECT 2.025 2.28 3.485 2.44 ;
      RECT 5.635 2.28 7.095 2.44 ;
      RECT 3.835 2.42 3.995 2.99 ;
      RECT 1.515 2.62 3.835 2.78 ;
      RECT 5.125 2.62 5.285 2.99 ;
      RECT 5.285 2.62 7.445 2.78 ;
      RECT 4.48 2.73 4.64 3.87 ;
  END
END pfal_maj3

END LIBRARY
