# Written by herecov/cells/build.py from the drawn layout. Do not edit; run make lef.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO herecov_stack
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN herecov_stack 0 0 ;
  SIZE 35.04 BY 8.40 ;
  PIN A0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.525 1.69 1.735 2.12 ;
    END
  END A0
  PIN A0_b
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.545 1.69 3.755 2.12 ;
    END
  END A0_b
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 5.85 1.69 6.06 2.12 ;
    END
  END A1
  PIN A1_b
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 11.655 1.69 11.865 2.12 ;
    END
  END A1_b
  PIN B1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 6.58 1.69 6.79 2.12 ;
    END
  END B1
  PIN B1_b
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 7.935 1.69 8.145 2.12 ;
    END
  END B1_b
  PIN A2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 20.33 1.69 20.54 2.12 ;
    END
  END A2
  PIN A2_b
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 13.535 1.69 13.745 2.12 ;
    END
  END A2_b
  PIN B2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 19.6 1.69 19.81 2.12 ;
    END
  END B2
  PIN B2_b
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 18.245 1.69 18.455 2.12 ;
    END
  END B2_b
  PIN A3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 22.695 1.69 22.905 2.12 ;
    END
  END A3
  PIN A3_b
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 28.95 1.69 29.16 2.12 ;
    END
  END A3_b
  PIN B3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 23.175 1.69 23.385 2.12 ;
    END
  END B3
  PIN B3_b
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 30.19 1.69 30.4 2.12 ;
    END
  END B3_b
  PIN C3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 25.575 1.69 25.785 2.12 ;
    END
  END C3
  PIN C3_b
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 27.595 1.69 27.805 2.12 ;
    END
  END C3_b
  PIN A4
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.54 5.89 1.75 6.32 ;
    END
  END A4
  PIN A4_b
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 8.335 5.89 8.545 6.32 ;
    END
  END A4_b
  PIN B4
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.27 5.89 2.48 6.32 ;
    END
  END B4
  PIN B4_b
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.625 5.89 3.835 6.32 ;
    END
  END B4_b
  PIN A5
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 12.185 5.89 12.395 6.32 ;
    END
  END A5
  PIN A5_b
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 10.165 5.89 10.375 6.32 ;
    END
  END A5_b
  PIN A6
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 20.34 5.89 20.55 6.32 ;
    END
  END A6
  PIN A6_b
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 14.535 5.89 14.745 6.32 ;
    END
  END A6_b
  PIN B6
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 19.61 5.89 19.82 6.32 ;
    END
  END B6
  PIN B6_b
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 18.255 5.89 18.465 6.32 ;
    END
  END B6_b
  PIN A7
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 21.685 5.89 21.895 6.32 ;
    END
  END A7
  PIN A7_b
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 23.705 5.89 23.915 6.32 ;
    END
  END A7_b
  PIN A8
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 33.255 5.89 33.465 6.32 ;
    END
  END A8
  PIN A8_b
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 27 5.89 27.21 6.32 ;
    END
  END A8_b
  PIN B8
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 32.775 5.89 32.985 6.32 ;
    END
  END B8
  PIN B8_b
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 25.76 5.89 25.97 6.32 ;
    END
  END B8_b
  PIN C8
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 30.375 5.89 30.585 6.32 ;
    END
  END C8
  PIN C8_b
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 28.355 5.89 28.565 6.32 ;
    END
  END C8_b
  PIN Y0
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.915 2.2 3.025 2.42 ;
    END
  END Y0
  PIN Y0_b
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.255 1.78 3.365 2 ;
    END
  END Y0_b
  PIN Y1
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 8.325 2.2 9.435 2.42 ;
    END
  END Y1
  PIN Y1_b
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 8.665 1.78 9.775 2 ;
    END
  END Y1_b
  PIN Y2
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 15.935 2.2 18.065 2.42 ;
    END
  END Y2
  PIN Y2_b
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 15.595 1.78 17.725 2 ;
    END
  END Y2_b
  PIN Y3
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 25.965 2.2 27.075 2.42 ;
    END
  END Y3
  PIN Y3_b
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 26.305 1.78 27.415 2 ;
    END
  END Y3_b
  PIN Y4
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.015 6.4 6.145 6.62 ;
    END
  END Y4
  PIN Y4_b
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.355 5.98 6.485 6.2 ;
    END
  END Y4_b
  PIN Y5
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 10.895 6.4 12.005 6.62 ;
    END
  END Y5
  PIN Y5_b
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 10.555 5.98 11.665 6.2 ;
    END
  END Y5_b
  PIN Y6
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 16.965 6.4 18.075 6.62 ;
    END
  END Y6
  PIN Y6_b
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 16.625 5.98 17.735 6.2 ;
    END
  END Y6_b
  PIN Y7
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 22.075 6.4 23.185 6.62 ;
    END
  END Y7
  PIN Y7_b
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 22.415 5.98 23.525 6.2 ;
    END
  END Y7_b
  PIN Y8
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 29.085 6.4 30.195 6.62 ;
    END
  END Y8
  PIN Y8_b
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 28.745 5.98 29.855 6.2 ;
    END
  END Y8_b
  PIN PCK1
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.87 32.16 4.11 ;
    END
  END PCK1
  PIN PCK2
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 8.07 35.04 8.31 ;
    END
  END PCK2
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 0.09 32.16 0.33 ;
        RECT 0 4.29 35.04 4.53 ;
    END
  END VSS
  PIN VDC
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal2 ;
        RECT 0 0.52 32.16 0.72 ;
        RECT 0 4.72 35.04 4.92 ;
    END
  END VDC
  OBS
    LAYER Metal1 ;
      RECT 0.35 0.33 0.61 0.47 ;
      RECT 2.56 0.33 2.72 0.88 ;
      RECT 4.67 0.33 4.93 0.47 ;
      RECT 8.97 0.33 9.13 0.88 ;
      RECT 21.47 0.33 21.73 0.47 ;
      RECT 26.61 0.33 26.77 0.88 ;
      RECT 16.645 0.515 17.015 0.725 ;
      RECT 7.085 0.62 7.245 2.31 ;
      RECT 7.595 0.62 7.755 2.71 ;
      RECT 8.325 0.62 8.485 2.2 ;
      RECT 9.615 0.62 9.775 1.78 ;
      RECT 10.125 0.62 10.285 2.71 ;
      RECT 10.635 0.62 10.795 2.31 ;
      RECT 16.24 0.62 16.4 1.36 ;
      RECT 17.26 0.62 17.42 1.52 ;
      RECT 23.565 0.62 23.725 2.71 ;
      RECT 29.85 0.62 30.01 2.92 ;
      RECT 13.195 0.655 13.355 3.87 ;
      RECT 13.925 0.655 14.085 2.71 ;
      RECT 14.575 0.655 14.735 2.31 ;
      RECT 15.085 0.655 15.245 2.71 ;
      RECT 15.595 0.655 15.755 1.78 ;
      RECT 17.905 0.655 18.065 2.2 ;
      RECT 18.635 0.655 18.795 2.71 ;
      RECT 19.145 0.655 19.305 2.31 ;
      RECT 19.99 0.655 20.15 2.71 ;
      RECT 20.72 0.655 20.88 3.87 ;
      RECT 1.185 0.72 1.345 3.87 ;
      RECT 1.915 0.72 2.075 2.2 ;
      RECT 3.205 0.72 3.365 1.78 ;
      RECT 3.935 0.72 4.095 3.87 ;
      RECT 5.51 0.72 5.67 3.87 ;
      RECT 6.24 0.72 6.4 2.71 ;
      RECT 11.315 0.72 11.475 2.71 ;
      RECT 12.045 0.72 12.205 3.87 ;
      RECT 22.355 0.72 22.515 3.87 ;
      RECT 24.075 0.72 24.235 2.31 ;
      RECT 24.725 0.72 24.885 1.91 ;
      RECT 25.235 0.72 25.395 2.31 ;
      RECT 25.965 0.72 26.125 2.2 ;
      RECT 27.255 0.72 27.415 1.78 ;
      RECT 27.985 0.72 28.145 2.31 ;
      RECT 28.495 0.72 28.655 1.91 ;
      RECT 29.34 0.72 29.5 2.52 ;
      RECT 30.92 0.72 31.08 3.87 ;
      RECT 16.75 0.725 16.91 0.88 ;
      RECT 16.24 1.36 17.26 1.52 ;
      RECT 24.675 1.91 24.935 2.12 ;
      RECT 28.445 1.91 28.705 2.12 ;
      RECT 3.205 2 3.365 3.41 ;
      RECT 9.615 2 9.775 3.09 ;
      RECT 15.595 2 15.755 3.09 ;
      RECT 27.255 2 27.415 2.71 ;
      RECT 7.035 2.31 7.295 2.52 ;
      RECT 10.585 2.31 10.845 2.52 ;
      RECT 14.525 2.31 14.785 2.52 ;
      RECT 19.095 2.31 19.355 2.52 ;
      RECT 24.075 2.31 25.395 2.52 ;
      RECT 27.985 2.31 29.34 2.52 ;
      RECT 1.915 2.42 2.075 3.41 ;
      RECT 8.325 2.42 8.485 3.09 ;
      RECT 17.905 2.42 18.065 3.09 ;
      RECT 25.965 2.42 26.125 2.99 ;
      RECT 6.24 2.71 7.755 2.92 ;
      RECT 10.125 2.71 11.475 2.92 ;
      RECT 13.925 2.71 15.245 2.92 ;
      RECT 18.635 2.71 20.15 2.92 ;
      RECT 23.565 2.71 25.965 2.92 ;
      RECT 27.255 2.71 27.415 2.99 ;
      RECT 27.415 2.71 29.85 2.92 ;
      RECT 26.61 2.73 26.77 3.87 ;
      RECT 2.56 2.81 2.72 3.87 ;
      RECT 8.97 2.83 9.13 3.87 ;
      RECT 16.75 2.83 16.91 3.87 ;
      RECT 0.35 3.66 0.61 3.87 ;
      RECT 4.67 3.66 4.93 3.87 ;
      RECT 21.47 3.66 21.73 3.87 ;
      RECT 0.35 4.53 0.61 4.67 ;
      RECT 11.2 4.53 11.36 5.08 ;
      RECT 13.31 4.53 13.57 4.67 ;
      RECT 17.27 4.53 17.43 5.08 ;
      RECT 22.72 4.53 22.88 5.08 ;
      RECT 29.39 4.53 29.55 5.08 ;
      RECT 34.43 4.53 34.69 4.67 ;
      RECT 5.065 4.715 5.435 4.925 ;
      RECT 4.66 4.82 4.82 5.56 ;
      RECT 5.68 4.82 5.84 5.72 ;
      RECT 15.605 4.82 15.765 6.51 ;
      RECT 16.115 4.82 16.275 6.91 ;
      RECT 16.625 4.82 16.785 5.98 ;
      RECT 17.915 4.82 18.075 6.4 ;
      RECT 18.645 4.82 18.805 6.91 ;
      RECT 19.155 4.82 19.315 6.51 ;
      RECT 26.15 4.82 26.31 6.91 ;
      RECT 32.435 4.82 32.595 7.12 ;
      RECT 1.2 4.855 1.36 8.07 ;
      RECT 1.93 4.855 2.09 6.91 ;
      RECT 2.775 4.855 2.935 6.51 ;
      RECT 3.285 4.855 3.445 6.91 ;
      RECT 4.015 4.855 4.175 6.4 ;
      RECT 6.325 4.855 6.485 5.98 ;
      RECT 6.835 4.855 6.995 6.91 ;
      RECT 7.345 4.855 7.505 6.51 ;
      RECT 7.995 4.855 8.155 6.91 ;
      RECT 8.725 4.855 8.885 8.07 ;
      RECT 9.825 4.92 9.985 8.07 ;
      RECT 10.555 4.92 10.715 5.98 ;
      RECT 11.845 4.92 12.005 6.4 ;
      RECT 12.575 4.92 12.735 8.07 ;
      RECT 14.195 4.92 14.355 8.07 ;
      RECT 14.925 4.92 15.085 6.91 ;
      RECT 20 4.92 20.16 6.91 ;
      RECT 20.73 4.92 20.89 8.07 ;
      RECT 21.345 4.92 21.505 8.07 ;
      RECT 22.075 4.92 22.235 6.4 ;
      RECT 23.365 4.92 23.525 5.98 ;
      RECT 24.095 4.92 24.255 8.07 ;
      RECT 25.08 4.92 25.24 8.07 ;
      RECT 26.66 4.92 26.82 6.51 ;
      RECT 27.505 4.92 27.665 6.11 ;
      RECT 28.015 4.92 28.175 6.72 ;
      RECT 28.745 4.92 28.905 5.98 ;
      RECT 30.035 4.92 30.195 6.4 ;
      RECT 30.765 4.92 30.925 6.51 ;
      RECT 31.275 4.92 31.435 6.11 ;
      RECT 31.925 4.92 32.085 6.51 ;
      RECT 33.645 4.92 33.805 8.07 ;
      RECT 5.17 4.925 5.33 5.08 ;
      RECT 4.66 5.56 5.68 5.72 ;
      RECT 27.455 6.11 27.715 6.32 ;
      RECT 31.225 6.11 31.485 6.32 ;
      RECT 6.325 6.2 6.485 7.29 ;
      RECT 10.555 6.2 10.715 7.61 ;
      RECT 16.625 6.2 16.785 7.29 ;
      RECT 23.365 6.2 23.525 7.61 ;
      RECT 28.745 6.2 28.905 7.19 ;
      RECT 2.725 6.51 2.985 6.72 ;
      RECT 7.295 6.51 7.555 6.72 ;
      RECT 15.555 6.51 15.815 6.72 ;
      RECT 19.105 6.51 19.365 6.72 ;
      RECT 26.66 6.51 28.015 6.72 ;
      RECT 30.765 6.51 32.085 6.72 ;
      RECT 4.015 6.62 4.175 7.29 ;
      RECT 11.845 6.62 12.005 7.61 ;
      RECT 17.915 6.62 18.075 7.29 ;
      RECT 22.075 6.62 22.235 7.61 ;
      RECT 30.035 6.62 30.195 6.91 ;
      RECT 1.93 6.91 3.445 7.12 ;
      RECT 6.835 6.91 8.155 7.12 ;
      RECT 14.925 6.91 16.275 7.12 ;
      RECT 18.645 6.91 20.16 7.12 ;
      RECT 26.15 6.91 28.745 7.12 ;
      RECT 30.035 6.91 30.195 7.19 ;
      RECT 30.195 6.91 32.435 7.12 ;
      RECT 29.39 6.93 29.55 8.07 ;
      RECT 11.2 7.01 11.36 8.07 ;
      RECT 22.72 7.01 22.88 8.07 ;
      RECT 5.17 7.03 5.33 8.07 ;
      RECT 17.27 7.03 17.43 8.07 ;
      RECT 0.35 7.86 0.61 8.07 ;
      RECT 13.31 7.86 13.57 8.07 ;
      RECT 34.43 7.86 34.69 8.07 ;
  END
END herecov_stack

END LIBRARY
