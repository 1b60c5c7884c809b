# Written by herecov/cells/build.py from the drawn layout. Do not edit; run make lef.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO dcdb_xor2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN dcdb_xor2 0 0 ;
  SIZE 8.16 BY 4.20 ;
  SYMMETRY Y ;
  SITE herecov_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.58 1.69 0.79 2.12 ;
    END
  END A
  PIN A_b
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 7.375 1.69 7.585 2.12 ;
    END
  END A_b
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.31 1.69 1.52 2.12 ;
    END
  END B
  PIN B_b
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.665 1.69 2.875 2.12 ;
    END
  END B_b
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.055 2.2 5.185 2.42 ;
    END
  END Y
  PIN Y_b
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.395 1.78 5.525 2 ;
    END
  END Y_b
  PIN PCK
    DIRECTION INPUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.87 8.16 4.11 ;
    END
  END PCK
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 0.09 8.16 0.33 ;
    END
  END VSS
  PIN VDC
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal2 ;
        RECT 0 0.52 8.16 0.72 ;
    END
  END VDC
  OBS
    LAYER Metal1 ;
      RECT 4.105 0.515 4.475 0.725 ;
      RECT 3.7 0.62 3.86 1.36 ;
      RECT 4.72 0.62 4.88 1.52 ;
      RECT 0.24 0.655 0.4 3.87 ;
      RECT 0.97 0.655 1.13 2.71 ;
      RECT 1.815 0.655 1.975 2.31 ;
      RECT 2.325 0.655 2.485 2.71 ;
      RECT 3.055 0.655 3.215 2.2 ;
      RECT 5.365 0.655 5.525 1.78 ;
      RECT 5.875 0.655 6.035 2.71 ;
      RECT 6.385 0.655 6.545 2.31 ;
      RECT 7.035 0.655 7.195 2.71 ;
      RECT 7.765 0.655 7.925 3.87 ;
      RECT 4.21 0.725 4.37 0.88 ;
      RECT 3.7 1.36 4.72 1.52 ;
      RECT 5.365 2 5.525 3.09 ;
      RECT 1.765 2.31 2.025 2.52 ;
      RECT 6.335 2.31 6.595 2.52 ;
      RECT 3.055 2.42 3.215 3.09 ;
      RECT 0.97 2.71 2.485 2.92 ;
      RECT 5.875 2.71 7.195 2.92 ;
      RECT 4.21 2.83 4.37 3.87 ;
  END
END dcdb_xor2

END LIBRARY
