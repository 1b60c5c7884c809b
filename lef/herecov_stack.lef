# Written by herecov/cells/build.py from the drawn layout. Do not edit; run make lef.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO herecov_stack
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN herecov_stack 0 0 ;
  SIZE 22.08 BY 8.40 ;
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
        RECT 5.84 2.96 6.05 3.41 ;
    END
  END A1
  PIN A1_b
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 11.2 2.96 11.41 3.41 ;
    END
  END A1_b
  PIN B1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 6.35 2.96 6.56 3.41 ;
    END
  END B1
  PIN B1_b
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 9.42 1.69 9.63 2.14 ;
    END
  END B1_b
  PIN A2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 14.59 1.455 14.8 1.905 ;
    END
  END A2
  PIN A2_b
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 12.57 1.455 12.78 1.905 ;
    END
  END A2_b
  PIN A3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.55 5.655 3.76 6.105 ;
    END
  END A3
  PIN A3_b
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.53 5.655 1.74 6.105 ;
    END
  END A3_b
  PIN A4
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.88 7.16 5.09 7.61 ;
    END
  END A4
  PIN A4_b
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 10.24 7.16 10.45 7.61 ;
    END
  END A4_b
  PIN B4
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 5.39 7.16 5.6 7.61 ;
    END
  END B4
  PIN B4_b
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 8.46 5.89 8.67 6.34 ;
    END
  END B4_b
  PIN A5
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 12.56 5.655 12.77 6.105 ;
    END
  END A5
  PIN A5_b
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 14.58 5.655 14.79 6.105 ;
    END
  END A5_b
  PIN A6
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 21.31 7.16 21.52 7.61 ;
    END
  END A6
  PIN A6_b
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 15.95 7.16 16.16 7.61 ;
    END
  END A6_b
  PIN B6
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 20.8 7.16 21.01 7.61 ;
    END
  END B6
  PIN B6_b
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 17.73 5.89 17.94 6.34 ;
    END
  END B6_b
  PIN Y0
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.91 2.2 3.02 2.42 ;
    END
  END Y0
  PIN Y0_b
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.25 1.78 3.36 2 ;
    END
  END Y0_b
  PIN Y1
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 7.79 2.2 8.9 2.42 ;
    END
  END Y1
  PIN Y1_b
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 8.13 1.78 9.24 2 ;
    END
  END Y1_b
  PIN Y2
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 13.3 2.2 14.41 2.42 ;
    END
  END Y2
  PIN Y2_b
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 12.96 1.78 14.07 2 ;
    END
  END Y2_b
  PIN Y3
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.26 6.4 3.37 6.62 ;
    END
  END Y3
  PIN Y3_b
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.92 5.98 3.03 6.2 ;
    END
  END Y3_b
  PIN Y4
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 6.83 6.4 7.94 6.62 ;
    END
  END Y4
  PIN Y4_b
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 7.17 5.98 8.28 6.2 ;
    END
  END Y4_b
  PIN Y5
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 12.95 6.4 14.06 6.62 ;
    END
  END Y5
  PIN Y5_b
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 13.29 5.98 14.4 6.2 ;
    END
  END Y5_b
  PIN Y6
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 18.46 6.4 19.57 6.62 ;
    END
  END Y6
  PIN Y6_b
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 18.12 5.98 19.23 6.2 ;
    END
  END Y6_b
  PIN PCK1
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.87 16.32 4.11 ;
    END
  END PCK1
  PIN PCK2
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 8.07 22.08 8.31 ;
    END
  END PCK2
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 0.09 16.32 0.33 ;
        RECT 0 4.29 22.08 4.53 ;
    END
  END VSS
  PIN VDC
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal2 ;
        RECT 0 0.52 16.32 0.72 ;
        RECT 0 4.72 22.08 4.92 ;
    END
  END VDC
  OBS
    LAYER Metal1 ;
      RECT 0.35 0.33 0.61 0.47 ;
      RECT 2.555 0.33 2.715 0.88 ;
      RECT 4.67 0.33 4.93 0.47 ;
      RECT 8.435 0.33 8.595 0.88 ;
      RECT 13.605 0.33 13.765 0.88 ;
      RECT 15.71 0.33 15.97 0.47 ;
      RECT 5.5 0.655 5.66 3.87 ;
      RECT 6.12 0.655 6.28 2.62 ;
      RECT 6.77 0.655 6.93 2.44 ;
      RECT 7.28 0.655 7.44 2.62 ;
      RECT 7.79 0.655 7.95 2.2 ;
      RECT 9.08 0.655 9.24 1.78 ;
      RECT 9.81 0.655 9.97 2.62 ;
      RECT 10.32 0.655 10.48 2.44 ;
      RECT 10.97 0.655 11.13 2.62 ;
      RECT 11.59 0.655 11.75 3.87 ;
      RECT 1.18 0.72 1.34 3.87 ;
      RECT 1.91 0.72 2.07 2.2 ;
      RECT 3.2 0.72 3.36 1.78 ;
      RECT 3.93 0.72 4.09 3.87 ;
      RECT 12.23 0.72 12.39 3.87 ;
      RECT 12.96 0.72 13.12 1.78 ;
      RECT 14.25 0.72 14.41 2.2 ;
      RECT 14.98 0.72 15.14 3.87 ;
      RECT 3.2 2 3.36 3.09 ;
      RECT 9.08 2 9.24 3.09 ;
      RECT 12.96 2 13.12 3.09 ;
      RECT 1.91 2.42 2.07 3.09 ;
      RECT 7.79 2.42 7.95 3.09 ;
      RECT 14.25 2.42 14.41 3.09 ;
      RECT 6.12 2.62 7.44 2.78 ;
      RECT 9.81 2.62 11.13 2.78 ;
      RECT 2.555 2.83 2.715 3.87 ;
      RECT 8.435 2.83 8.595 3.87 ;
      RECT 13.605 2.83 13.765 3.87 ;
      RECT 0.35 3.66 0.61 3.87 ;
      RECT 4.67 3.66 4.93 3.87 ;
      RECT 15.71 3.66 15.97 3.87 ;
      RECT 0.35 4.53 0.61 4.67 ;
      RECT 2.565 4.53 2.725 5.08 ;
      RECT 7.475 4.53 7.635 5.08 ;
      RECT 11.39 4.53 11.65 4.67 ;
      RECT 13.595 4.53 13.755 5.08 ;
      RECT 18.765 4.53 18.925 5.08 ;
      RECT 4.54 4.855 4.7 8.07 ;
      RECT 5.16 4.855 5.32 6.82 ;
      RECT 5.81 4.855 5.97 6.64 ;
      RECT 6.32 4.855 6.48 6.82 ;
      RECT 6.83 4.855 6.99 6.4 ;
      RECT 8.12 4.855 8.28 5.98 ;
      RECT 8.85 4.855 9.01 6.82 ;
      RECT 9.36 4.855 9.52 6.64 ;
      RECT 10.01 4.855 10.17 6.82 ;
      RECT 10.63 4.855 10.79 8.07 ;
      RECT 15.61 4.855 15.77 8.07 ;
      RECT 16.23 4.855 16.39 6.82 ;
      RECT 16.88 4.855 17.04 6.64 ;
      RECT 17.39 4.855 17.55 6.82 ;
      RECT 18.12 4.855 18.28 5.98 ;
      RECT 19.41 4.855 19.57 6.4 ;
      RECT 19.92 4.855 20.08 6.82 ;
      RECT 20.43 4.855 20.59 6.64 ;
      RECT 21.08 4.855 21.24 6.82 ;
      RECT 21.7 4.855 21.86 8.07 ;
      RECT 1.19 4.92 1.35 8.07 ;
      RECT 1.92 4.92 2.08 5.98 ;
      RECT 3.21 4.92 3.37 6.4 ;
      RECT 3.94 4.92 4.1 8.07 ;
      RECT 12.22 4.92 12.38 8.07 ;
      RECT 12.95 4.92 13.11 6.4 ;
      RECT 14.24 4.92 14.4 5.98 ;
      RECT 14.97 4.92 15.13 8.07 ;
      RECT 1.92 6.2 2.08 7.29 ;
      RECT 8.12 6.2 8.28 7.29 ;
      RECT 14.24 6.2 14.4 7.29 ;
      RECT 18.12 6.2 18.28 7.29 ;
      RECT 3.21 6.62 3.37 7.29 ;
      RECT 6.83 6.62 6.99 7.29 ;
      RECT 12.95 6.62 13.11 7.29 ;
      RECT 19.41 6.62 19.57 7.29 ;
      RECT 5.16 6.82 6.48 6.98 ;
      RECT 8.85 6.82 10.17 6.98 ;
      RECT 16.23 6.82 17.55 6.98 ;
      RECT 19.92 6.82 21.24 6.98 ;
      RECT 2.565 7.03 2.725 8.07 ;
      RECT 7.475 7.03 7.635 8.07 ;
      RECT 13.595 7.03 13.755 8.07 ;
      RECT 18.765 7.03 18.925 8.07 ;
      RECT 0.35 7.86 0.61 8.07 ;
      RECT 11.39 7.86 11.65 8.07 ;
  END
END herecov_stack

END LIBRARY
