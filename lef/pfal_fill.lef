# Written by herecov/cells/build.py from the drawn layout. Do not edit; run make lef.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO pfal_fill
  CLASS CORE SPACER ;
  ORIGIN 0 0 ;
  FOREIGN pfal_fill 0 0 ;
  SIZE 0.48 BY 4.20 ;
  SYMMETRY Y ;
  SITE herecov_site ;
  PIN PCK
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.87 0.48 4.11 ;
    END
  END PCK
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 0.09 0.48 0.33 ;
    END
  END VSS
  PIN VDC
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal2 ;
        RECT 0 0.52 0.48 0.72 ;
    END
  END VDC
END pfal_fill

END LIBRARY
