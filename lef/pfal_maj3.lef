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
        RECT 0.615 1.69 0.825 2.12 ;
    END
  END A
  PIN A_b
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 6.87 1.69 7.08 2.12 ;
    END
  END A_b
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.095 1.69 1.305 2.12 ;
    END
  END B
  PIN B_b
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 8.11 1.69 8.32 2.12 ;
    END
  END B_b
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.495 1.69 3.705 2.12 ;
    END
  END C
  PIN C_b
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 5.515 1.69 5.725 2.12 ;
    END
  END C_b
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.885 2.2 4.995 2.42 ;
    END
  END Y
  PIN Y_b
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.225 1.78 5.335 2 ;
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
      RECT 4.53 0.33 4.69 0.88 ;
      RECT 1.485 0.62 1.645 2.71 ;
      RECT 7.77 0.62 7.93 2.92 ;
      RECT 0.275 0.72 0.435 3.87 ;
      RECT 1.995 0.72 2.155 2.31 ;
      RECT 2.645 0.72 2.805 1.91 ;
      RECT 3.155 0.72 3.315 2.31 ;
      RECT 3.885 0.72 4.045 2.2 ;
      RECT 5.175 0.72 5.335 1.78 ;
      RECT 5.905 0.72 6.065 2.31 ;
      RECT 6.415 0.72 6.575 1.91 ;
      RECT 7.26 0.72 7.42 2.52 ;
      RECT 8.84 0.72 9 3.87 ;
      RECT 2.595 1.91 2.855 2.12 ;
      RECT 6.365 1.91 6.625 2.12 ;
      RECT 5.175 2 5.335 2.71 ;
      RECT 1.995 2.31 3.315 2.52 ;
      RECT 5.905 2.31 7.26 2.52 ;
      RECT 3.885 2.42 4.045 2.99 ;
      RECT 1.485 2.71 3.885 2.92 ;
      RECT 5.175 2.71 5.335 2.99 ;
      RECT 5.335 2.71 7.77 2.92 ;
      RECT 4.53 2.73 4.69 3.87 ;
  END
END pfal_maj3

END LIBRARY
