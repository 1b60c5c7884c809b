# Written by herecov/cells/build.py from the drawn layout. Do not edit; run make lef.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO herecov_stack
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN herecov_stack 0 0 ;
  SIZE 12.00 BY 8.40 ;
  PIN A0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.52 1.455 1.73 1.905 ;
    END
  END A0
  PIN A0_b
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.54 1.455 3.75 1.905 ;
    END
  END A0_b
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 7.87 1.455 8.08 1.905 ;
    END
  END A1
  PIN A1_b
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 5.85 1.455 6.06 1.905 ;
    END
  END A1_b
  PIN A2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.55 5.655 3.76 6.105 ;
    END
  END A2
  PIN A2_b
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.53 5.655 1.74 6.105 ;
    END
  END A2_b
  PIN A3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.88 5.655 5.09 6.105 ;
    END
  END A3
  PIN A3_b
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 6.9 5.655 7.11 6.105 ;
    END
  END A3_b
  PIN A4
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 9.2 5.655 9.41 6.105 ;
    END
  END A4
  PIN A4_b
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 11.22 5.655 11.43 6.105 ;
    END
  END A4_b
  PIN Y0
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.91 0.72 2.07 3.09 ;
        RECT 2.07 2.2 3.02 2.42 ;
    END
  END Y0
  PIN Y0_b
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.2 0.72 3.36 3.09 ;
        RECT 2.25 1.78 3.2 2 ;
    END
  END Y0_b
  PIN Y1
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 7.53 0.72 7.69 3.09 ;
        RECT 6.58 2.2 7.53 2.42 ;
    END
  END Y1
  PIN Y1_b
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 6.24 0.72 6.4 3.09 ;
        RECT 6.4 1.78 7.35 2 ;
    END
  END Y1_b
  PIN Y2
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.21 4.92 3.37 7.29 ;
        RECT 2.26 6.4 3.21 6.62 ;
    END
  END Y2
  PIN Y2_b
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.92 4.92 2.08 7.29 ;
        RECT 2.08 5.98 3.03 6.2 ;
    END
  END Y2_b
  PIN Y3
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 5.27 4.92 5.43 7.29 ;
        RECT 5.43 6.4 6.38 6.62 ;
    END
  END Y3
  PIN Y3_b
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 6.56 4.92 6.72 7.29 ;
        RECT 5.61 5.98 6.56 6.2 ;
    END
  END Y3_b
  PIN Y4
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 9.59 4.92 9.75 7.29 ;
        RECT 9.75 6.4 10.7 6.62 ;
    END
  END Y4
  PIN Y4_b
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 10.88 4.92 11.04 7.29 ;
        RECT 9.93 5.98 10.88 6.2 ;
    END
  END Y4_b
  PIN PCK1
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 1.18 0.72 1.34 3.87 ;
        RECT 3.93 0.72 4.09 3.87 ;
        RECT 5.51 0.72 5.67 3.87 ;
        RECT 8.26 0.72 8.42 3.87 ;
        RECT 2.555 2.83 2.715 3.87 ;
        RECT 6.885 2.83 7.045 3.87 ;
        RECT 0.35 3.66 0.61 3.87 ;
        RECT 4.67 3.66 4.93 3.87 ;
        RECT 8.99 3.66 9.25 3.87 ;
        RECT 0 3.87 9.6 4.11 ;
    END
  END PCK1
  PIN PCK2
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 1.19 4.92 1.35 8.07 ;
        RECT 3.94 4.92 4.1 8.07 ;
        RECT 4.54 4.92 4.7 8.07 ;
        RECT 7.29 4.92 7.45 8.07 ;
        RECT 8.86 4.92 9.02 8.07 ;
        RECT 11.61 4.92 11.77 8.07 ;
        RECT 2.565 7.03 2.725 8.07 ;
        RECT 5.915 7.03 6.075 8.07 ;
        RECT 10.235 7.03 10.395 8.07 ;
        RECT 0.35 7.86 0.61 8.07 ;
        RECT 8.03 7.86 8.29 8.07 ;
        RECT 0 8.07 12 8.31 ;
    END
  END PCK2
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 0.09 9.6 0.33 ;
        RECT 0.35 0.33 0.61 0.47 ;
        RECT 2.555 0.33 2.715 0.88 ;
        RECT 4.67 0.33 4.93 0.47 ;
        RECT 6.885 0.33 7.045 0.88 ;
        RECT 8.99 0.33 9.25 0.47 ;
        RECT 0 4.29 12 4.53 ;
        RECT 0.35 4.53 0.61 4.67 ;
        RECT 2.565 4.53 2.725 5.08 ;
        RECT 5.915 4.53 6.075 5.08 ;
        RECT 8.03 4.53 8.29 4.67 ;
        RECT 10.235 4.53 10.395 5.08 ;
    END
  END VSS
  PIN VDC
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal2 ;
        RECT 0 0.52 9.6 0.72 ;
        RECT 0 4.72 12 4.92 ;
    END
  END VDC
END herecov_stack

END LIBRARY
