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
        RECT 0.56 2.96 0.77 3.41 ;
    END
  END A
  PIN A_b
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 6.94 2.96 7.15 3.41 ;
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
        RECT 5.16 1.69 5.37 2.14 ;
    END
  END B_b
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.51 2.2 4.64 2.42 ;
    END
  END Y
  PIN Y_b
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.85 1.78 4.98 2 ;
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
      RECT 3.56 0.515 3.93 0.725 ;
      RECT 3.155 0.62 3.315 1.36 ;
      RECT 4.175 0.62 4.335 1.52 ;
      RECT 0.22 0.655 0.38 3.87 ;
      RECT 0.84 0.655 1 2.62 ;
      RECT 1.49 0.655 1.65 2.44 ;
      RECT 2 0.655 2.16 2.62 ;
      RECT 2.51 0.655 2.67 2.2 ;
      RECT 4.82 0.655 4.98 1.78 ;
      RECT 5.55 0.655 5.71 2.62 ;
      RECT 6.06 0.655 6.22 2.44 ;
      RECT 6.71 0.655 6.87 2.62 ;
      RECT 7.33 0.655 7.49 3.87 ;
      RECT 3.665 0.725 3.825 0.88 ;
      RECT 3.155 1.36 4.175 1.52 ;
      RECT 4.82 2 4.98 3.09 ;
      RECT 2.51 2.42 2.67 3.09 ;
      RECT 0.84 2.62 2.16 2.78 ;
      RECT 5.55 2.62 6.87 2.78 ;
      RECT 3.665 2.83 3.825 3.87 ;
  END
END dcdb_xor2

END LIBRARY
