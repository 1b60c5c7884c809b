# Written by herecov/cells/build.py from the drawn layout. Do not edit; run make lef.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO dcdb_xor2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN dcdb_xor2 0 0 ;
  SIZE 8.64 BY 4.20 ;
  SYMMETRY Y ;
  SITE herecov_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.755 1.69 0.965 2.12 ;
    END
  END A
  PIN A_b
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 7.675 1.69 7.885 2.12 ;
    END
  END A_b
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.535 1.69 1.745 2.12 ;
    END
  END B
  PIN B_b
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.915 1.69 3.125 2.12 ;
    END
  END B_b
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.33 2.2 5.46 2.42 ;
    END
  END Y
  PIN Y_b
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.67 1.78 5.8 2 ;
    END
  END Y_b
  PIN PCK
    DIRECTION INPUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.87 8.64 4.11 ;
    END
  END PCK
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 0.09 8.64 0.33 ;
    END
  END VSS
  PIN VDC
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal2 ;
        RECT 0 0.52 8.64 0.72 ;
    END
  END VDC
  OBS
    LAYER Metal1 ;
      RECT 4.38 0.515 4.75 0.725 ;
      RECT 3.975 0.62 4.135 1.36 ;
      RECT 4.995 0.62 5.155 1.52 ;
      RECT 0.39 0.655 0.55 3.87 ;
      RECT 1.17 0.655 1.33 2.71 ;
      RECT 2.04 0.655 2.2 2.31 ;
      RECT 2.55 0.655 2.71 2.71 ;
      RECT 3.33 0.655 3.49 2.2 ;
      RECT 5.64 0.655 5.8 1.78 ;
      RECT 6.15 0.655 6.31 2.71 ;
      RECT 6.66 0.655 6.82 2.31 ;
      RECT 7.31 0.655 7.47 2.71 ;
      RECT 8.09 0.655 8.25 3.87 ;
      RECT 4.485 0.725 4.645 0.88 ;
      RECT 3.975 1.36 4.995 1.52 ;
      RECT 0.73 1.91 0.755 2.12 ;
      RECT 0.965 1.91 0.99 2.12 ;
      RECT 1.51 1.91 1.535 2.12 ;
      RECT 1.745 1.91 1.77 2.12 ;
      RECT 2.89 1.91 2.915 2.12 ;
      RECT 3.125 1.91 3.15 2.12 ;
      RECT 7.65 1.91 7.675 2.12 ;
      RECT 7.885 1.91 7.91 2.12 ;
      RECT 5.64 2 5.8 3.09 ;
      RECT 1.99 2.31 2.25 2.52 ;
      RECT 6.61 2.31 6.87 2.52 ;
      RECT 3.33 2.42 3.49 3.09 ;
      RECT 1.17 2.71 2.71 2.92 ;
      RECT 6.15 2.71 7.47 2.92 ;
      RECT 4.485 2.83 4.645 3.87 ;
  END
END dcdb_xor2

END LIBRARY
