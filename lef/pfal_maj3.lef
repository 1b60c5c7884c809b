# Written by herecov/cells/build.py from the drawn layout. Do not edit; run make lef.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO pfal_maj3
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN pfal_maj3 0 0 ;
  SIZE 9.60 BY 4.20 ;
  SYMMETRY Y ;
  SITE herecov_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.59 1.69 0.8 2.12 ;
    END
  END A
  PIN A_b
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 7.47 1.69 7.68 2.12 ;
    END
  END A_b
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.07 1.69 1.28 2.12 ;
    END
  END B
  PIN B_b
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 6.51 1.69 6.72 2.12 ;
    END
  END B_b
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.66 1.69 3.87 2.12 ;
    END
  END C
  PIN C_b
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 5.73 1.69 5.94 2.12 ;
    END
  END C_b
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.075 2.2 5.185 2.42 ;
    END
  END Y
  PIN Y_b
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.415 1.78 5.525 2 ;
    END
  END Y_b
  PIN PCK
    DIRECTION INPUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.87 9.6 4.11 ;
    END
  END PCK
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 0.09 9.6 0.33 ;
    END
  END VSS
  PIN VDC
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal2 ;
        RECT 0 0.52 9.6 0.72 ;
    END
  END VDC
  OBS
    LAYER Metal1 ;
      RECT 4.72 0.33 4.88 0.88 ;
      RECT 0.225 0.705 0.385 3.87 ;
      RECT 1.485 0.705 1.645 2.71 ;
      RECT 1.995 0.705 2.155 2.31 ;
      RECT 2.645 0.705 2.805 1.91 ;
      RECT 3.295 0.705 3.455 2.52 ;
      RECT 4.075 0.705 4.235 2.2 ;
      RECT 5.365 0.705 5.525 1.78 ;
      RECT 6.145 0.705 6.305 2.31 ;
      RECT 7.015 0.705 7.175 1.91 ;
      RECT 7.885 0.705 8.045 2.52 ;
      RECT 8.395 0.705 8.555 2.92 ;
      RECT 9.215 0.705 9.375 3.87 ;
      RECT 0.565 1.91 0.59 2.12 ;
      RECT 0.8 1.91 0.825 2.12 ;
      RECT 1.045 1.91 1.07 2.12 ;
      RECT 1.28 1.91 1.305 2.12 ;
      RECT 2.595 1.91 2.855 2.12 ;
      RECT 3.635 1.91 3.66 2.12 ;
      RECT 3.87 1.91 3.895 2.12 ;
      RECT 5.705 1.91 5.73 2.12 ;
      RECT 5.94 1.91 5.965 2.12 ;
      RECT 6.485 1.91 6.51 2.12 ;
      RECT 6.72 1.91 6.745 2.12 ;
      RECT 6.965 1.91 7.225 2.12 ;
      RECT 7.445 1.91 7.47 2.12 ;
      RECT 7.68 1.91 7.705 2.12 ;
      RECT 5.365 2 5.525 2.71 ;
      RECT 1.995 2.31 3.295 2.52 ;
      RECT 6.145 2.31 7.885 2.52 ;
      RECT 4.075 2.42 4.235 2.99 ;
      RECT 1.485 2.71 4.075 2.92 ;
      RECT 5.365 2.71 5.525 2.99 ;
      RECT 5.525 2.71 8.395 2.92 ;
      RECT 4.72 2.73 4.88 3.87 ;
  END
END pfal_maj3

END LIBRARY
