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
        RECT 7.345 1.69 7.555 2.12 ;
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
        RECT 6.385 1.69 6.595 2.12 ;
    END
  END B_b
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.635 1.69 3.845 2.12 ;
    END
  END C
  PIN C_b
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 5.655 1.69 5.865 2.12 ;
    END
  END C_b
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.025 2.2 5.135 2.42 ;
    END
  END Y
  PIN Y_b
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.365 1.78 5.475 2 ;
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
      RECT 4.67 0.33 4.83 0.88 ;
      RECT 0.275 0.705 0.435 3.87 ;
      RECT 1.485 0.705 1.645 2.71 ;
      RECT 1.995 0.705 2.155 2.31 ;
      RECT 2.645 0.705 2.805 1.91 ;
      RECT 3.295 0.705 3.455 2.52 ;
      RECT 4.025 0.705 4.185 2.2 ;
      RECT 5.315 0.705 5.475 1.78 ;
      RECT 6.045 0.705 6.205 2.31 ;
      RECT 6.89 0.705 7.05 1.91 ;
      RECT 7.735 0.705 7.895 2.52 ;
      RECT 8.245 0.705 8.405 2.92 ;
      RECT 9.065 0.705 9.225 3.87 ;
      RECT 2.595 1.91 2.855 2.12 ;
      RECT 6.84 1.91 7.1 2.12 ;
      RECT 5.315 2 5.475 2.71 ;
      RECT 1.995 2.31 3.295 2.52 ;
      RECT 6.045 2.31 7.735 2.52 ;
      RECT 4.025 2.42 4.185 2.99 ;
      RECT 1.485 2.71 4.025 2.92 ;
      RECT 5.315 2.71 5.475 2.99 ;
      RECT 5.475 2.71 8.245 2.92 ;
      RECT 4.67 2.73 4.83 3.87 ;
  END
END pfal_maj3

END LIBRARY
