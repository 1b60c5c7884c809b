# Written by herecov/cells/build.py from the drawn layout. Do not edit; run make lef.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO herecov_stack
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN herecov_stack 0 0 ;
  SIZE 33.60 BY 8.40 ;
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
        RECT 19.39 2.96 19.6 3.41 ;
    END
  END A2
  PIN A2_b
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 13.01 2.96 13.22 3.41 ;
    END
  END A2_b
  PIN B2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 18.88 2.96 19.09 3.41 ;
    END
  END B2
  PIN B2_b
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 14.79 1.69 15 2.14 ;
    END
  END B2_b
  PIN A3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 21.845 2.96 22.055 3.41 ;
    END
  END A3
  PIN A3_b
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 29.305 2.96 29.515 3.41 ;
    END
  END A3_b
  PIN B3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 22.355 2.96 22.565 3.41 ;
    END
  END B3
  PIN B3_b
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 28.795 2.96 29.005 3.41 ;
    END
  END B3_b
  PIN C3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 22.865 2.96 23.075 3.41 ;
    END
  END C3
  PIN C3_b
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 28.285 2.96 28.495 3.41 ;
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
        RECT 11.71 5.655 11.92 6.105 ;
    END
  END A5
  PIN A5_b
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 9.69 5.655 9.9 6.105 ;
    END
  END A5_b
  PIN A6
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 19.39 7.16 19.6 7.61 ;
    END
  END A6
  PIN A6_b
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 14.03 7.16 14.24 7.61 ;
    END
  END A6_b
  PIN B6
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 18.88 7.16 19.09 7.61 ;
    END
  END B6
  PIN B6_b
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 15.81 5.89 16.02 6.34 ;
    END
  END B6_b
  PIN A7
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 20.72 5.655 20.93 6.105 ;
    END
  END A7
  PIN A7_b
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 22.74 5.655 22.95 6.105 ;
    END
  END A7_b
  PIN A8
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 31.705 7.16 31.915 7.61 ;
    END
  END A8
  PIN A8_b
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 24.245 7.16 24.455 7.61 ;
    END
  END A8_b
  PIN B8
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 31.195 7.16 31.405 7.61 ;
    END
  END B8
  PIN B8_b
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 24.755 7.16 24.965 7.61 ;
    END
  END B8_b
  PIN C8
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 30.685 7.16 30.895 7.61 ;
    END
  END C8
  PIN C8_b
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 25.265 7.16 25.475 7.61 ;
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
        RECT 15.52 2.2 17.65 2.42 ;
    END
  END Y2
  PIN Y2_b
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 15.18 1.78 17.31 2 ;
    END
  END Y2_b
  PIN Y3
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 24.955 2.2 26.065 2.42 ;
    END
  END Y3
  PIN Y3_b
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 25.295 1.78 26.405 2 ;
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
        RECT 10.42 6.4 11.53 6.62 ;
    END
  END Y5
  PIN Y5_b
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 10.08 5.98 11.19 6.2 ;
    END
  END Y5_b
  PIN Y6
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 16.54 6.4 17.65 6.62 ;
    END
  END Y6
  PIN Y6_b
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 16.2 5.98 17.31 6.2 ;
    END
  END Y6_b
  PIN Y7
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 21.11 6.4 22.22 6.62 ;
    END
  END Y7
  PIN Y7_b
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 21.45 5.98 22.56 6.2 ;
    END
  END Y7_b
  PIN Y8
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 27.695 6.4 28.805 6.62 ;
    END
  END Y8
  PIN Y8_b
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 27.355 5.98 28.465 6.2 ;
    END
  END Y8_b
  PIN PCK1
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.87 30.24 4.11 ;
    END
  END PCK1
  PIN PCK2
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 8.07 33.6 8.31 ;
    END
  END PCK2
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 0.09 30.24 0.33 ;
        RECT 0 4.29 33.6 4.53 ;
    END
  END VSS
  PIN VDC
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal2 ;
        RECT 0 0.52 30.24 0.72 ;
        RECT 0 4.72 33.6 4.92 ;
    END
  END VDC
  OBS
    LAYER Metal1 ;
      RECT 0.35 0.33 0.61 0.47 ;
      RECT 2.555 0.33 2.715 0.88 ;
      RECT 4.67 0.33 4.93 0.47 ;
      RECT 8.435 0.33 8.595 0.88 ;
      RECT 20.51 0.33 20.77 0.47 ;
      RECT 25.6 0.33 25.76 0.88 ;
      RECT 16.23 0.515 16.6 0.725 ;
      RECT 15.825 0.62 15.985 1.36 ;
      RECT 16.845 0.62 17.005 1.52 ;
      RECT 24.955 0.62 25.115 2.2 ;
      RECT 26.245 0.62 26.405 1.78 ;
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
      RECT 12.67 0.655 12.83 3.87 ;
      RECT 13.29 0.655 13.45 2.62 ;
      RECT 13.94 0.655 14.1 2.44 ;
      RECT 14.45 0.655 14.61 2.62 ;
      RECT 15.18 0.655 15.34 1.78 ;
      RECT 17.49 0.655 17.65 2.2 ;
      RECT 18 0.655 18.16 2.62 ;
      RECT 18.51 0.655 18.67 2.44 ;
      RECT 19.16 0.655 19.32 2.62 ;
      RECT 19.78 0.655 19.94 3.87 ;
      RECT 21.505 0.705 21.665 3.87 ;
      RECT 22.125 0.705 22.285 1.645 ;
      RECT 22.635 0.705 22.795 2.62 ;
      RECT 23.145 0.705 23.305 2.28 ;
      RECT 23.795 0.705 23.955 2.1 ;
      RECT 24.445 0.705 24.605 2.28 ;
      RECT 26.755 0.705 26.915 2.28 ;
      RECT 27.405 0.705 27.565 2.1 ;
      RECT 28.055 0.705 28.215 2.28 ;
      RECT 28.565 0.705 28.725 2.78 ;
      RECT 29.075 0.705 29.235 1.645 ;
      RECT 29.695 0.705 29.855 3.87 ;
      RECT 1.18 0.72 1.34 3.87 ;
      RECT 1.91 0.72 2.07 2.2 ;
      RECT 3.2 0.72 3.36 1.78 ;
      RECT 3.93 0.72 4.09 3.87 ;
      RECT 16.335 0.725 16.495 0.88 ;
      RECT 15.825 1.36 16.845 1.52 ;
      RECT 3.2 2 3.36 3.09 ;
      RECT 9.08 2 9.24 3.09 ;
      RECT 15.18 2 15.34 3.09 ;
      RECT 26.245 2 26.405 2.62 ;
      RECT 23.145 2.28 24.605 2.44 ;
      RECT 26.755 2.28 28.215 2.44 ;
      RECT 1.91 2.42 2.07 3.09 ;
      RECT 7.79 2.42 7.95 3.09 ;
      RECT 17.49 2.42 17.65 3.09 ;
      RECT 24.955 2.42 25.115 2.99 ;
      RECT 6.12 2.62 7.44 2.78 ;
      RECT 9.81 2.62 11.13 2.78 ;
      RECT 13.29 2.62 14.61 2.78 ;
      RECT 18 2.62 19.32 2.78 ;
      RECT 22.635 2.62 24.955 2.78 ;
      RECT 26.245 2.62 26.405 2.99 ;
      RECT 26.405 2.62 28.565 2.78 ;
      RECT 25.6 2.73 25.76 3.87 ;
      RECT 2.555 2.83 2.715 3.87 ;
      RECT 8.435 2.83 8.595 3.87 ;
      RECT 16.335 2.83 16.495 3.87 ;
      RECT 0.35 3.66 0.61 3.87 ;
      RECT 4.67 3.66 4.93 3.87 ;
      RECT 20.51 3.66 20.77 3.87 ;
      RECT 0.35 4.53 0.61 4.67 ;
      RECT 10.725 4.53 10.885 5.08 ;
      RECT 12.83 4.53 13.09 4.67 ;
      RECT 16.845 4.53 17.005 5.08 ;
      RECT 21.755 4.53 21.915 5.08 ;
      RECT 28 4.53 28.16 5.08 ;
      RECT 32.99 4.53 33.25 4.67 ;
      RECT 4.52 4.715 4.89 4.925 ;
      RECT 4.115 4.82 4.275 5.56 ;
      RECT 5.135 4.82 5.295 5.72 ;
      RECT 27.355 4.82 27.515 5.98 ;
      RECT 28.645 4.82 28.805 6.4 ;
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
      RECT 13.69 4.855 13.85 8.07 ;
      RECT 14.31 4.855 14.47 6.82 ;
      RECT 14.96 4.855 15.12 6.64 ;
      RECT 15.47 4.855 15.63 6.82 ;
      RECT 16.2 4.855 16.36 5.98 ;
      RECT 17.49 4.855 17.65 6.4 ;
      RECT 18 4.855 18.16 6.82 ;
      RECT 18.51 4.855 18.67 6.64 ;
      RECT 19.16 4.855 19.32 6.82 ;
      RECT 19.78 4.855 19.94 8.07 ;
      RECT 23.905 4.905 24.065 8.07 ;
      RECT 24.525 4.905 24.685 5.845 ;
      RECT 25.035 4.905 25.195 6.82 ;
      RECT 25.545 4.905 25.705 6.48 ;
      RECT 26.195 4.905 26.355 6.3 ;
      RECT 26.845 4.905 27.005 6.48 ;
      RECT 29.155 4.905 29.315 6.48 ;
      RECT 29.805 4.905 29.965 6.3 ;
      RECT 30.455 4.905 30.615 6.48 ;
      RECT 30.965 4.905 31.125 6.98 ;
      RECT 31.475 4.905 31.635 5.845 ;
      RECT 32.095 4.905 32.255 8.07 ;
      RECT 9.35 4.92 9.51 8.07 ;
      RECT 10.08 4.92 10.24 5.98 ;
      RECT 11.37 4.92 11.53 6.4 ;
      RECT 12.1 4.92 12.26 8.07 ;
      RECT 20.38 4.92 20.54 8.07 ;
      RECT 21.11 4.92 21.27 6.4 ;
      RECT 22.4 4.92 22.56 5.98 ;
      RECT 23.13 4.92 23.29 8.07 ;
      RECT 4.625 4.925 4.785 5.08 ;
      RECT 4.115 5.56 5.135 5.72 ;
      RECT 5.78 6.2 5.94 7.29 ;
      RECT 10.08 6.2 10.24 7.29 ;
      RECT 16.2 6.2 16.36 7.29 ;
      RECT 22.4 6.2 22.56 7.29 ;
      RECT 27.355 6.2 27.515 7.19 ;
      RECT 25.545 6.48 27.005 6.64 ;
      RECT 29.155 6.48 30.615 6.64 ;
      RECT 3.47 6.62 3.63 7.29 ;
      RECT 11.37 6.62 11.53 7.29 ;
      RECT 17.49 6.62 17.65 7.29 ;
      RECT 21.11 6.62 21.27 7.29 ;
      RECT 28.645 6.62 28.805 6.82 ;
      RECT 1.8 6.82 3.12 6.98 ;
      RECT 6.51 6.82 7.83 6.98 ;
      RECT 14.31 6.82 15.63 6.98 ;
      RECT 18 6.82 19.32 6.98 ;
      RECT 25.035 6.82 27.355 6.98 ;
      RECT 28.645 6.82 28.805 7.19 ;
      RECT 28.805 6.82 30.965 6.98 ;
      RECT 28 6.93 28.16 8.07 ;
      RECT 4.625 7.03 4.785 8.07 ;
      RECT 10.725 7.03 10.885 8.07 ;
      RECT 16.845 7.03 17.005 8.07 ;
      RECT 21.755 7.03 21.915 8.07 ;
      RECT 0.35 7.86 0.61 8.07 ;
      RECT 12.83 7.86 13.09 8.07 ;
      RECT 32.99 7.86 33.25 8.07 ;
  END
END herecov_stack

END LIBRARY
