# Written by herecov/cells/build.py from the drawn layout. Do not edit; run make lef.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO herecov_stack
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN herecov_stack 0 0 ;
  SIZE 34.08 BY 8.40 ;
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
        RECT 19.87 2.96 20.08 3.41 ;
    END
  END A2
  PIN A2_b
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 13.49 2.96 13.7 3.41 ;
    END
  END A2_b
  PIN B2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 19.36 2.96 19.57 3.41 ;
    END
  END B2
  PIN B2_b
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 15.27 1.69 15.48 2.14 ;
    END
  END B2_b
  PIN A3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 22.325 2.96 22.535 3.41 ;
    END
  END A3
  PIN A3_b
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 29.785 2.96 29.995 3.41 ;
    END
  END A3_b
  PIN B3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 22.835 2.96 23.045 3.41 ;
    END
  END B3
  PIN B3_b
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 29.275 2.96 29.485 3.41 ;
    END
  END B3_b
  PIN C3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 23.345 2.96 23.555 3.41 ;
    END
  END C3
  PIN C3_b
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 28.765 2.96 28.975 3.41 ;
    END
  END C3_b
  PIN A4
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.52 7.16 1.73 7.61 ;
    END
  END A4
  PIN A4_b
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 7.9 7.16 8.11 7.61 ;
    END
  END A4_b
  PIN B4
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.03 7.16 2.24 7.61 ;
    END
  END B4
  PIN B4_b
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 6.12 5.89 6.33 6.34 ;
    END
  END B4_b
  PIN A5
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 12.19 5.655 12.4 6.105 ;
    END
  END A5
  PIN A5_b
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 10.17 5.655 10.38 6.105 ;
    END
  END A5_b
  PIN A6
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 19.87 7.16 20.08 7.61 ;
    END
  END A6
  PIN A6_b
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 14.51 7.16 14.72 7.61 ;
    END
  END A6_b
  PIN B6
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 19.36 7.16 19.57 7.61 ;
    END
  END B6
  PIN B6_b
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 16.29 5.89 16.5 6.34 ;
    END
  END B6_b
  PIN A7
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 21.2 5.655 21.41 6.105 ;
    END
  END A7
  PIN A7_b
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 23.22 5.655 23.43 6.105 ;
    END
  END A7_b
  PIN A8
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 32.185 7.16 32.395 7.61 ;
    END
  END A8
  PIN A8_b
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 24.725 7.16 24.935 7.61 ;
    END
  END A8_b
  PIN B8
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 31.675 7.16 31.885 7.61 ;
    END
  END B8
  PIN B8_b
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 25.235 7.16 25.445 7.61 ;
    END
  END B8_b
  PIN C8
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 31.165 7.16 31.375 7.61 ;
    END
  END C8
  PIN C8_b
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 25.745 7.16 25.955 7.61 ;
    END
  END C8_b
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
        RECT 16 2.2 18.13 2.42 ;
    END
  END Y2
  PIN Y2_b
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 15.66 1.78 17.79 2 ;
    END
  END Y2_b
  PIN Y3
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 25.435 2.2 26.545 2.42 ;
    END
  END Y3
  PIN Y3_b
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 25.775 1.78 26.885 2 ;
    END
  END Y3_b
  PIN Y4
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.47 6.4 5.6 6.62 ;
    END
  END Y4
  PIN Y4_b
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.81 5.98 5.94 6.2 ;
    END
  END Y4_b
  PIN Y5
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 10.9 6.4 12.01 6.62 ;
    END
  END Y5
  PIN Y5_b
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 10.56 5.98 11.67 6.2 ;
    END
  END Y5_b
  PIN Y6
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 17.02 6.4 18.13 6.62 ;
    END
  END Y6
  PIN Y6_b
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 16.68 5.98 17.79 6.2 ;
    END
  END Y6_b
  PIN Y7
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 21.59 6.4 22.7 6.62 ;
    END
  END Y7
  PIN Y7_b
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 21.93 5.98 23.04 6.2 ;
    END
  END Y7_b
  PIN Y8
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 28.175 6.4 29.285 6.62 ;
    END
  END Y8
  PIN Y8_b
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 27.835 5.98 28.945 6.2 ;
    END
  END Y8_b
  PIN PCK1
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.87 31.2 4.11 ;
    END
  END PCK1
  PIN PCK2
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 8.07 34.08 8.31 ;
    END
  END PCK2
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 0.09 31.2 0.33 ;
        RECT 0 4.29 34.08 4.53 ;
    END
  END VSS
  PIN VDC
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal2 ;
        RECT 0 0.52 31.2 0.72 ;
        RECT 0 4.72 34.08 4.92 ;
    END
  END VDC
  OBS
    LAYER Metal1 ;
      RECT 0.35 0.33 0.61 0.47 ;
      RECT 2.555 0.33 2.715 0.88 ;
      RECT 4.67 0.33 4.93 0.47 ;
      RECT 8.435 0.33 8.595 0.88 ;
      RECT 20.99 0.33 21.25 0.47 ;
      RECT 26.08 0.33 26.24 0.88 ;
      RECT 16.71 0.515 17.08 0.725 ;
      RECT 16.305 0.62 16.465 1.36 ;
      RECT 17.325 0.62 17.485 1.52 ;
      RECT 25.435 0.62 25.595 2.2 ;
      RECT 26.725 0.62 26.885 1.78 ;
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
      RECT 13.15 0.655 13.31 3.87 ;
      RECT 13.77 0.655 13.93 2.62 ;
      RECT 14.42 0.655 14.58 2.44 ;
      RECT 14.93 0.655 15.09 2.62 ;
      RECT 15.66 0.655 15.82 1.78 ;
      RECT 17.97 0.655 18.13 2.2 ;
      RECT 18.48 0.655 18.64 2.62 ;
      RECT 18.99 0.655 19.15 2.44 ;
      RECT 19.64 0.655 19.8 2.62 ;
      RECT 20.26 0.655 20.42 3.87 ;
      RECT 21.985 0.705 22.145 3.87 ;
      RECT 22.605 0.705 22.765 1.645 ;
      RECT 23.115 0.705 23.275 2.62 ;
      RECT 23.625 0.705 23.785 2.28 ;
      RECT 24.275 0.705 24.435 2.1 ;
      RECT 24.925 0.705 25.085 2.28 ;
      RECT 27.235 0.705 27.395 2.28 ;
      RECT 27.885 0.705 28.045 2.1 ;
      RECT 28.535 0.705 28.695 2.28 ;
      RECT 29.045 0.705 29.205 2.78 ;
      RECT 29.555 0.705 29.715 1.645 ;
      RECT 30.175 0.705 30.335 3.87 ;
      RECT 1.18 0.72 1.34 3.87 ;
      RECT 1.91 0.72 2.07 2.2 ;
      RECT 3.2 0.72 3.36 1.78 ;
      RECT 3.93 0.72 4.09 3.87 ;
      RECT 16.815 0.725 16.975 0.88 ;
      RECT 16.305 1.36 17.325 1.52 ;
      RECT 3.2 2 3.36 3.09 ;
      RECT 9.08 2 9.24 3.09 ;
      RECT 15.66 2 15.82 3.09 ;
      RECT 26.725 2 26.885 2.62 ;
      RECT 23.625 2.28 25.085 2.44 ;
      RECT 27.235 2.28 28.695 2.44 ;
      RECT 1.91 2.42 2.07 3.09 ;
      RECT 7.79 2.42 7.95 3.09 ;
      RECT 17.97 2.42 18.13 3.09 ;
      RECT 25.435 2.42 25.595 2.99 ;
      RECT 6.12 2.62 7.44 2.78 ;
      RECT 9.81 2.62 11.13 2.78 ;
      RECT 13.77 2.62 15.09 2.78 ;
      RECT 18.48 2.62 19.8 2.78 ;
      RECT 23.115 2.62 25.435 2.78 ;
      RECT 26.725 2.62 26.885 2.99 ;
      RECT 26.885 2.62 29.045 2.78 ;
      RECT 26.08 2.73 26.24 3.87 ;
      RECT 2.555 2.83 2.715 3.87 ;
      RECT 8.435 2.83 8.595 3.87 ;
      RECT 16.815 2.83 16.975 3.87 ;
      RECT 0.35 3.66 0.61 3.87 ;
      RECT 4.67 3.66 4.93 3.87 ;
      RECT 20.99 3.66 21.25 3.87 ;
      RECT 0.35 4.53 0.61 4.67 ;
      RECT 11.205 4.53 11.365 5.08 ;
      RECT 13.31 4.53 13.57 4.67 ;
      RECT 17.325 4.53 17.485 5.08 ;
      RECT 22.235 4.53 22.395 5.08 ;
      RECT 28.48 4.53 28.64 5.08 ;
      RECT 33.47 4.53 33.73 4.67 ;
      RECT 4.52 4.715 4.89 4.925 ;
      RECT 4.115 4.82 4.275 5.56 ;
      RECT 5.135 4.82 5.295 5.72 ;
      RECT 27.835 4.82 27.995 5.98 ;
      RECT 29.125 4.82 29.285 6.4 ;
      RECT 1.18 4.855 1.34 8.07 ;
      RECT 1.8 4.855 1.96 6.82 ;
      RECT 2.45 4.855 2.61 6.64 ;
      RECT 2.96 4.855 3.12 6.82 ;
      RECT 3.47 4.855 3.63 6.4 ;
      RECT 5.78 4.855 5.94 5.98 ;
      RECT 6.51 4.855 6.67 6.82 ;
      RECT 7.02 4.855 7.18 6.64 ;
      RECT 7.67 4.855 7.83 6.82 ;
      RECT 8.29 4.855 8.45 8.07 ;
      RECT 14.17 4.855 14.33 8.07 ;
      RECT 14.79 4.855 14.95 6.82 ;
      RECT 15.44 4.855 15.6 6.64 ;
      RECT 15.95 4.855 16.11 6.82 ;
      RECT 16.68 4.855 16.84 5.98 ;
      RECT 17.97 4.855 18.13 6.4 ;
      RECT 18.48 4.855 18.64 6.82 ;
      RECT 18.99 4.855 19.15 6.64 ;
      RECT 19.64 4.855 19.8 6.82 ;
      RECT 20.26 4.855 20.42 8.07 ;
      RECT 24.385 4.905 24.545 8.07 ;
      RECT 25.005 4.905 25.165 5.845 ;
      RECT 25.515 4.905 25.675 6.82 ;
      RECT 26.025 4.905 26.185 6.48 ;
      RECT 26.675 4.905 26.835 6.3 ;
      RECT 27.325 4.905 27.485 6.48 ;
      RECT 29.635 4.905 29.795 6.48 ;
      RECT 30.285 4.905 30.445 6.3 ;
      RECT 30.935 4.905 31.095 6.48 ;
      RECT 31.445 4.905 31.605 6.98 ;
      RECT 31.955 4.905 32.115 5.845 ;
      RECT 32.575 4.905 32.735 8.07 ;
      RECT 9.83 4.92 9.99 8.07 ;
      RECT 10.56 4.92 10.72 5.98 ;
      RECT 11.85 4.92 12.01 6.4 ;
      RECT 12.58 4.92 12.74 8.07 ;
      RECT 20.86 4.92 21.02 8.07 ;
      RECT 21.59 4.92 21.75 6.4 ;
      RECT 22.88 4.92 23.04 5.98 ;
      RECT 23.61 4.92 23.77 8.07 ;
      RECT 4.625 4.925 4.785 5.08 ;
      RECT 4.115 5.56 5.135 5.72 ;
      RECT 5.78 6.2 5.94 7.29 ;
      RECT 10.56 6.2 10.72 7.29 ;
      RECT 16.68 6.2 16.84 7.29 ;
      RECT 22.88 6.2 23.04 7.29 ;
      RECT 27.835 6.2 27.995 7.19 ;
      RECT 26.025 6.48 27.485 6.64 ;
      RECT 29.635 6.48 31.095 6.64 ;
      RECT 3.47 6.62 3.63 7.29 ;
      RECT 11.85 6.62 12.01 7.29 ;
      RECT 17.97 6.62 18.13 7.29 ;
      RECT 21.59 6.62 21.75 7.29 ;
      RECT 29.125 6.62 29.285 6.82 ;
      RECT 1.8 6.82 3.12 6.98 ;
      RECT 6.51 6.82 7.83 6.98 ;
      RECT 14.79 6.82 16.11 6.98 ;
      RECT 18.48 6.82 19.8 6.98 ;
      RECT 25.515 6.82 27.835 6.98 ;
      RECT 29.125 6.82 29.285 7.19 ;
      RECT 29.285 6.82 31.445 6.98 ;
      RECT 28.48 6.93 28.64 8.07 ;
      RECT 4.625 7.03 4.785 8.07 ;
      RECT 11.205 7.03 11.365 8.07 ;
      RECT 17.325 7.03 17.485 8.07 ;
      RECT 22.235 7.03 22.395 8.07 ;
      RECT 0.35 7.86 0.61 8.07 ;
      RECT 13.31 7.86 13.57 8.07 ;
      RECT 33.47 7.86 33.73 8.07 ;
  END
END herecov_stack

END LIBRARY
