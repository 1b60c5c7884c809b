# Written by herecov/cells/build.py from the drawn layout. Do not edit; run make lef.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO pfal_xor2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN pfal_xor2 0 0 ;
  SIZE 7.68 BY 4.20 ;
  SYMMETRY Y ;
  SITE herecov_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.785 1.69 0.995 2.12 ;
    END
  END A
  PIN A_b
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 6.685 1.69 6.895 2.12 ;
    END
  END A_b
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.565 1.69 1.775 2.12 ;
    END
  END B
  PIN B_b
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.945 1.69 3.155 2.12 ;
    END
  END B_b
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.36 2.2 4.47 2.42 ;
    END
  END Y
  PIN Y_b
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.7 1.78 4.81 2 ;
    END
  END Y_b
  PIN PCK
    DIRECTION INPUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.87 7.68 4.11 ;
    END
  END PCK
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 0.09 7.68 0.33 ;
    END
  END VSS
  PIN VDC
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal2 ;
        RECT 0 0.52 7.68 0.72 ;
    END
  END VDC
  OBS
    LAYER Metal1 ;
      RECT 4.005 0.33 4.165 0.88 ;
      RECT 0.42 0.655 0.58 3.87 ;
      RECT 1.2 0.655 1.36 2.71 ;
      RECT 2.07 0.655 2.23 2.31 ;
      RECT 2.58 0.655 2.74 2.71 ;
      RECT 3.36 0.655 3.52 2.2 ;
      RECT 4.65 0.655 4.81 1.78 ;
      RECT 5.16 0.655 5.32 2.71 ;
      RECT 5.67 0.655 5.83 2.31 ;
      RECT 6.32 0.655 6.48 2.71 ;
      RECT 7.1 0.655 7.26 3.87 ;
      RECT 0.76 1.91 0.785 2.12 ;
      RECT 0.995 1.91 1.02 2.12 ;
      RECT 1.54 1.91 1.565 2.12 ;
      RECT 1.775 1.91 1.8 2.12 ;
      RECT 2.92 1.91 2.945 2.12 ;
      RECT 3.155 1.91 3.18 2.12 ;
      RECT 6.66 1.91 6.685 2.12 ;
      RECT 6.895 1.91 6.92 2.12 ;
      RECT 4.65 2 4.81 3.09 ;
      RECT 2.02 2.31 2.28 2.52 ;
      RECT 5.62 2.31 5.88 2.52 ;
      RECT 3.36 2.42 3.52 3.09 ;
      RECT 1.2 2.71 2.74 2.92 ;
      RECT 5.16 2.71 6.48 2.92 ;
      RECT 4.005 2.83 4.165 3.87 ;
  END
END pfal_xor2

END LIBRARY
