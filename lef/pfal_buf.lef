# Written by herecov/cells/build.py from the drawn layout. Do not edit; run make lef.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO pfal_buf
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN pfal_buf 0 0 ;
  SIZE 3.36 BY 4.20 ;
  SYMMETRY Y ;
  SITE herecov_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.565 1.69 0.775 2.12 ;
    END
  END A
  PIN A_b
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.585 1.69 2.795 2.12 ;
    END
  END A_b
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.955 2.2 2.065 2.42 ;
    END
  END Y
  PIN Y_b
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.295 1.78 2.405 2 ;
    END
  END Y_b
  PIN PCK
    DIRECTION INPUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.87 3.36 4.11 ;
    END
  END PCK
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 0.09 3.36 0.33 ;
    END
  END VSS
  PIN VDC
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal2 ;
        RECT 0 0.52 3.36 0.72 ;
    END
  END VDC
  OBS
    LAYER Metal1 ;
      RECT 1.6 0.33 1.76 0.88 ;
      RECT 0.225 0.72 0.385 3.87 ;
      RECT 0.955 0.72 1.115 2.2 ;
      RECT 2.245 0.72 2.405 1.78 ;
      RECT 2.975 0.72 3.135 3.87 ;
      RECT 2.245 2 2.405 3.41 ;
      RECT 0.955 2.42 1.115 3.41 ;
      RECT 1.6 2.81 1.76 3.87 ;
  END
END pfal_buf

END LIBRARY
