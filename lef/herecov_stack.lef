# Written by herecov/cells/build.py from the drawn layout. Do not edit; run make lef.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO herecov_stack
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN herecov_stack 0 0 ;
  SIZE 36.96 BY 8.40 ;
  PIN A0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.74 1.69 1.95 2.12 ;
    END
  END A0
  PIN A0_b
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.81 1.69 4.02 2.12 ;
    END
  END A0_b
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 6.545 1.69 6.755 2.12 ;
    END
  END A1
  PIN A1_b
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 12.445 1.69 12.655 2.12 ;
    END
  END A1_b
  PIN B1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 7.325 1.69 7.535 2.12 ;
    END
  END B1
  PIN B1_b
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 8.705 1.69 8.915 2.12 ;
    END
  END B1_b
  PIN A2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 21.595 1.69 21.805 2.12 ;
    END
  END A2
  PIN A2_b
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 14.675 1.69 14.885 2.12 ;
    END
  END A2_b
  PIN B2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 20.815 1.69 21.025 2.12 ;
    END
  END B2
  PIN B2_b
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 19.435 1.69 19.645 2.12 ;
    END
  END B2_b
  PIN A3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 24.11 1.69 24.32 2.12 ;
    END
  END A3
  PIN A3_b
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 30.99 1.69 31.2 2.12 ;
    END
  END A3_b
  PIN B3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 24.59 1.69 24.8 2.12 ;
    END
  END B3
  PIN B3_b
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 30.03 1.69 30.24 2.12 ;
    END
  END B3_b
  PIN C3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 27.18 1.69 27.39 2.12 ;
    END
  END C3
  PIN C3_b
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 29.25 1.69 29.46 2.12 ;
    END
  END C3_b
  PIN A4
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.715 5.89 1.925 6.32 ;
    END
  END A4
  PIN A4_b
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 8.635 5.89 8.845 6.32 ;
    END
  END A4_b
  PIN B4
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.495 5.89 2.705 6.32 ;
    END
  END B4
  PIN B4_b
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.875 5.89 4.085 6.32 ;
    END
  END B4_b
  PIN A5
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 12.93 5.89 13.14 6.32 ;
    END
  END A5
  PIN A5_b
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 10.86 5.89 11.07 6.32 ;
    END
  END A5_b
  PIN A6
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 21.565 5.89 21.775 6.32 ;
    END
  END A6
  PIN A6_b
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 15.665 5.89 15.875 6.32 ;
    END
  END A6_b
  PIN B6
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 20.785 5.89 20.995 6.32 ;
    END
  END B6
  PIN B6_b
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 19.405 5.89 19.615 6.32 ;
    END
  END B6_b
  PIN A7
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 23.34 5.89 23.55 6.32 ;
    END
  END A7
  PIN A7_b
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 25.41 5.89 25.62 6.32 ;
    END
  END A7_b
  PIN A8
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 35.2 5.89 35.41 6.32 ;
    END
  END A8
  PIN A8_b
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 28.32 5.89 28.53 6.32 ;
    END
  END A8_b
  PIN B8
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 34.72 5.89 34.93 6.32 ;
    END
  END B8
  PIN B8_b
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 29.28 5.89 29.49 6.32 ;
    END
  END B8_b
  PIN C8
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 32.13 5.89 32.34 6.32 ;
    END
  END C8
  PIN C8_b
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 30.06 5.89 30.27 6.32 ;
    END
  END C8_b
  PIN Y0
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.155 2.2 3.265 2.42 ;
    END
  END Y0
  PIN Y0_b
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.495 1.78 3.605 2 ;
    END
  END Y0_b
  PIN Y1
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 9.12 2.2 10.23 2.42 ;
    END
  END Y1
  PIN Y1_b
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 9.46 1.78 10.57 2 ;
    END
  END Y1_b
  PIN Y2
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 17.1 2.2 19.23 2.42 ;
    END
  END Y2
  PIN Y2_b
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 16.76 1.78 18.89 2 ;
    END
  END Y2_b
  PIN Y3
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 27.595 2.2 28.705 2.42 ;
    END
  END Y3
  PIN Y3_b
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 27.935 1.78 29.045 2 ;
    END
  END Y3_b
  PIN Y4
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.29 6.4 6.42 6.62 ;
    END
  END Y4
  PIN Y4_b
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.63 5.98 6.76 6.2 ;
    END
  END Y4_b
  PIN Y5
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 11.615 6.4 12.725 6.62 ;
    END
  END Y5
  PIN Y5_b
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 11.275 5.98 12.385 6.2 ;
    END
  END Y5_b
  PIN Y6
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 18.09 6.4 19.2 6.62 ;
    END
  END Y6
  PIN Y6_b
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 17.75 5.98 18.86 6.2 ;
    END
  END Y6_b
  PIN Y7
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 23.755 6.4 24.865 6.62 ;
    END
  END Y7
  PIN Y7_b
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 24.095 5.98 25.205 6.2 ;
    END
  END Y7_b
  PIN Y8
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 30.815 6.4 31.925 6.62 ;
    END
  END Y8
  PIN Y8_b
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 30.475 5.98 31.585 6.2 ;
    END
  END Y8_b
  PIN PCK1
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.87 33.6 4.11 ;
    END
  END PCK1
  PIN PCK2
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 8.07 36.96 8.31 ;
    END
  END PCK2
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 0.09 33.6 0.33 ;
        RECT 0 4.29 36.96 4.53 ;
    END
  END VSS
  PIN VDC
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal2 ;
        RECT 0 0.52 33.6 0.72 ;
        RECT 0 4.72 36.96 4.92 ;
    END
  END VDC
  OBS
    LAYER Metal1 ;
      RECT 0.35 0.33 0.61 0.47 ;
      RECT 2.8 0.33 2.96 0.88 ;
      RECT 5.15 0.33 5.41 0.47 ;
      RECT 9.765 0.33 9.925 0.88 ;
      RECT 22.91 0.33 23.17 0.47 ;
      RECT 28.24 0.33 28.4 0.88 ;
      RECT 17.81 0.515 18.18 0.725 ;
      RECT 17.405 0.62 17.565 1.36 ;
      RECT 18.425 0.62 18.585 1.52 ;
      RECT 6.18 0.655 6.34 3.87 ;
      RECT 6.96 0.655 7.12 2.71 ;
      RECT 7.83 0.655 7.99 2.31 ;
      RECT 8.34 0.655 8.5 2.71 ;
      RECT 9.12 0.655 9.28 2.2 ;
      RECT 10.41 0.655 10.57 1.78 ;
      RECT 10.92 0.655 11.08 2.71 ;
      RECT 11.43 0.655 11.59 2.31 ;
      RECT 12.08 0.655 12.24 2.71 ;
      RECT 12.86 0.655 13.02 3.87 ;
      RECT 14.31 0.655 14.47 3.87 ;
      RECT 15.09 0.655 15.25 2.71 ;
      RECT 15.74 0.655 15.9 2.31 ;
      RECT 16.25 0.655 16.41 2.71 ;
      RECT 16.76 0.655 16.92 1.78 ;
      RECT 19.07 0.655 19.23 2.2 ;
      RECT 19.85 0.655 20.01 2.71 ;
      RECT 20.36 0.655 20.52 2.31 ;
      RECT 21.23 0.655 21.39 2.71 ;
      RECT 22.01 0.655 22.17 3.87 ;
      RECT 23.745 0.705 23.905 3.87 ;
      RECT 25.005 0.705 25.165 2.71 ;
      RECT 25.515 0.705 25.675 2.31 ;
      RECT 26.165 0.705 26.325 1.91 ;
      RECT 26.815 0.705 26.975 2.52 ;
      RECT 27.595 0.705 27.755 2.2 ;
      RECT 28.885 0.705 29.045 1.78 ;
      RECT 29.665 0.705 29.825 2.31 ;
      RECT 30.535 0.705 30.695 1.91 ;
      RECT 31.405 0.705 31.565 2.52 ;
      RECT 31.915 0.705 32.075 2.92 ;
      RECT 32.735 0.705 32.895 3.87 ;
      RECT 1.375 0.72 1.535 3.87 ;
      RECT 2.155 0.72 2.315 2.2 ;
      RECT 3.445 0.72 3.605 1.78 ;
      RECT 4.225 0.72 4.385 3.87 ;
      RECT 17.915 0.725 18.075 0.88 ;
      RECT 17.405 1.36 18.425 1.52 ;
      RECT 1.715 1.91 1.74 2.12 ;
      RECT 1.95 1.91 1.975 2.12 ;
      RECT 3.785 1.91 3.81 2.12 ;
      RECT 4.02 1.91 4.045 2.12 ;
      RECT 6.52 1.91 6.545 2.12 ;
      RECT 6.755 1.91 6.78 2.12 ;
      RECT 7.3 1.91 7.325 2.12 ;
      RECT 7.535 1.91 7.56 2.12 ;
      RECT 8.68 1.91 8.705 2.12 ;
      RECT 8.915 1.91 8.94 2.12 ;
      RECT 12.42 1.91 12.445 2.12 ;
      RECT 12.655 1.91 12.68 2.12 ;
      RECT 14.65 1.91 14.675 2.12 ;
      RECT 14.885 1.91 14.91 2.12 ;
      RECT 19.41 1.91 19.435 2.12 ;
      RECT 19.645 1.91 19.67 2.12 ;
      RECT 20.79 1.91 20.815 2.12 ;
      RECT 21.025 1.91 21.05 2.12 ;
      RECT 21.57 1.91 21.595 2.12 ;
      RECT 21.805 1.91 21.83 2.12 ;
      RECT 24.085 1.91 24.11 2.12 ;
      RECT 24.32 1.91 24.345 2.12 ;
      RECT 24.565 1.91 24.59 2.12 ;
      RECT 24.8 1.91 24.825 2.12 ;
      RECT 26.115 1.91 26.375 2.12 ;
      RECT 27.155 1.91 27.18 2.12 ;
      RECT 27.39 1.91 27.415 2.12 ;
      RECT 29.225 1.91 29.25 2.12 ;
      RECT 29.46 1.91 29.485 2.12 ;
      RECT 30.005 1.91 30.03 2.12 ;
      RECT 30.24 1.91 30.265 2.12 ;
      RECT 30.485 1.91 30.745 2.12 ;
      RECT 30.965 1.91 30.99 2.12 ;
      RECT 31.2 1.91 31.225 2.12 ;
      RECT 3.445 2 3.605 3.09 ;
      RECT 10.41 2 10.57 3.09 ;
      RECT 16.76 2 16.92 3.09 ;
      RECT 28.885 2 29.045 2.71 ;
      RECT 7.78 2.31 8.04 2.52 ;
      RECT 11.38 2.31 11.64 2.52 ;
      RECT 15.69 2.31 15.95 2.52 ;
      RECT 20.31 2.31 20.57 2.52 ;
      RECT 25.515 2.31 26.815 2.52 ;
      RECT 29.665 2.31 31.405 2.52 ;
      RECT 2.155 2.42 2.315 3.09 ;
      RECT 9.12 2.42 9.28 3.09 ;
      RECT 19.07 2.42 19.23 3.09 ;
      RECT 27.595 2.42 27.755 2.99 ;
      RECT 6.96 2.71 8.5 2.92 ;
      RECT 10.92 2.71 12.24 2.92 ;
      RECT 15.09 2.71 16.41 2.92 ;
      RECT 19.85 2.71 21.39 2.92 ;
      RECT 25.005 2.71 27.595 2.92 ;
      RECT 28.885 2.71 29.045 2.99 ;
      RECT 29.045 2.71 31.915 2.92 ;
      RECT 28.24 2.73 28.4 3.87 ;
      RECT 2.8 2.83 2.96 3.87 ;
      RECT 9.765 2.83 9.925 3.87 ;
      RECT 17.915 2.83 18.075 3.87 ;
      RECT 0.35 3.66 0.61 3.87 ;
      RECT 5.15 3.66 5.41 3.87 ;
      RECT 22.91 3.66 23.17 3.87 ;
      RECT 0.35 4.53 0.61 4.67 ;
      RECT 11.92 4.53 12.08 5.08 ;
      RECT 14.27 4.53 14.53 4.67 ;
      RECT 18.395 4.53 18.555 5.08 ;
      RECT 24.4 4.53 24.56 5.08 ;
      RECT 31.12 4.53 31.28 5.08 ;
      RECT 36.35 4.53 36.61 4.67 ;
      RECT 5.34 4.715 5.71 4.925 ;
      RECT 4.935 4.82 5.095 5.56 ;
      RECT 5.955 4.82 6.115 5.72 ;
      RECT 1.35 4.855 1.51 8.07 ;
      RECT 2.13 4.855 2.29 6.91 ;
      RECT 3 4.855 3.16 6.51 ;
      RECT 3.51 4.855 3.67 6.91 ;
      RECT 4.29 4.855 4.45 6.4 ;
      RECT 6.6 4.855 6.76 5.98 ;
      RECT 7.11 4.855 7.27 6.91 ;
      RECT 7.62 4.855 7.78 6.51 ;
      RECT 8.27 4.855 8.43 6.91 ;
      RECT 9.05 4.855 9.21 8.07 ;
      RECT 15.3 4.855 15.46 8.07 ;
      RECT 16.08 4.855 16.24 6.91 ;
      RECT 16.73 4.855 16.89 6.51 ;
      RECT 17.24 4.855 17.4 6.91 ;
      RECT 17.75 4.855 17.91 5.98 ;
      RECT 19.04 4.855 19.2 6.4 ;
      RECT 19.82 4.855 19.98 6.91 ;
      RECT 20.33 4.855 20.49 6.51 ;
      RECT 21.2 4.855 21.36 6.91 ;
      RECT 21.98 4.855 22.14 8.07 ;
      RECT 26.625 4.905 26.785 8.07 ;
      RECT 27.445 4.905 27.605 6.91 ;
      RECT 27.955 4.905 28.115 6.51 ;
      RECT 28.825 4.905 28.985 6.11 ;
      RECT 29.695 4.905 29.855 6.72 ;
      RECT 30.475 4.905 30.635 5.98 ;
      RECT 31.765 4.905 31.925 6.4 ;
      RECT 32.545 4.905 32.705 6.51 ;
      RECT 33.195 4.905 33.355 6.11 ;
      RECT 33.845 4.905 34.005 6.72 ;
      RECT 34.355 4.905 34.515 7.12 ;
      RECT 35.615 4.905 35.775 8.07 ;
      RECT 10.495 4.92 10.655 8.07 ;
      RECT 11.275 4.92 11.435 5.98 ;
      RECT 12.565 4.92 12.725 6.4 ;
      RECT 13.345 4.92 13.505 8.07 ;
      RECT 22.975 4.92 23.135 8.07 ;
      RECT 23.755 4.92 23.915 6.4 ;
      RECT 25.045 4.92 25.205 5.98 ;
      RECT 25.825 4.92 25.985 8.07 ;
      RECT 5.445 4.925 5.605 5.08 ;
      RECT 4.935 5.56 5.955 5.72 ;
      RECT 1.69 6.11 1.715 6.32 ;
      RECT 1.925 6.11 1.95 6.32 ;
      RECT 2.47 6.11 2.495 6.32 ;
      RECT 2.705 6.11 2.73 6.32 ;
      RECT 3.85 6.11 3.875 6.32 ;
      RECT 4.085 6.11 4.11 6.32 ;
      RECT 8.61 6.11 8.635 6.32 ;
      RECT 8.845 6.11 8.87 6.32 ;
      RECT 10.835 6.11 10.86 6.32 ;
      RECT 11.07 6.11 11.095 6.32 ;
      RECT 12.905 6.11 12.93 6.32 ;
      RECT 13.14 6.11 13.165 6.32 ;
      RECT 15.64 6.11 15.665 6.32 ;
      RECT 15.875 6.11 15.9 6.32 ;
      RECT 19.38 6.11 19.405 6.32 ;
      RECT 19.615 6.11 19.64 6.32 ;
      RECT 20.76 6.11 20.785 6.32 ;
      RECT 20.995 6.11 21.02 6.32 ;
      RECT 21.54 6.11 21.565 6.32 ;
      RECT 21.775 6.11 21.8 6.32 ;
      RECT 23.315 6.11 23.34 6.32 ;
      RECT 23.55 6.11 23.575 6.32 ;
      RECT 25.385 6.11 25.41 6.32 ;
      RECT 25.62 6.11 25.645 6.32 ;
      RECT 28.295 6.11 28.32 6.32 ;
      RECT 28.53 6.11 28.555 6.32 ;
      RECT 28.775 6.11 29.035 6.32 ;
      RECT 29.255 6.11 29.28 6.32 ;
      RECT 29.49 6.11 29.515 6.32 ;
      RECT 30.035 6.11 30.06 6.32 ;
      RECT 30.27 6.11 30.295 6.32 ;
      RECT 32.105 6.11 32.13 6.32 ;
      RECT 32.34 6.11 32.365 6.32 ;
      RECT 33.145 6.11 33.405 6.32 ;
      RECT 34.695 6.11 34.72 6.32 ;
      RECT 34.93 6.11 34.955 6.32 ;
      RECT 35.175 6.11 35.2 6.32 ;
      RECT 35.41 6.11 35.435 6.32 ;
      RECT 6.6 6.2 6.76 7.29 ;
      RECT 11.275 6.2 11.435 7.29 ;
      RECT 17.75 6.2 17.91 7.29 ;
      RECT 25.045 6.2 25.205 7.29 ;
      RECT 30.475 6.2 30.635 7.19 ;
      RECT 2.95 6.51 3.21 6.72 ;
      RECT 7.57 6.51 7.83 6.72 ;
      RECT 16.68 6.51 16.94 6.72 ;
      RECT 20.28 6.51 20.54 6.72 ;
      RECT 27.955 6.51 29.695 6.72 ;
      RECT 32.545 6.51 33.845 6.72 ;
      RECT 4.29 6.62 4.45 7.29 ;
      RECT 12.565 6.62 12.725 7.29 ;
      RECT 19.04 6.62 19.2 7.29 ;
      RECT 23.755 6.62 23.915 7.29 ;
      RECT 31.765 6.62 31.925 6.91 ;
      RECT 2.13 6.91 3.67 7.12 ;
      RECT 7.11 6.91 8.43 7.12 ;
      RECT 16.08 6.91 17.4 7.12 ;
      RECT 19.82 6.91 21.36 7.12 ;
      RECT 27.445 6.91 30.475 7.12 ;
      RECT 31.765 6.91 31.925 7.19 ;
      RECT 31.925 6.91 34.355 7.12 ;
      RECT 31.12 6.93 31.28 8.07 ;
      RECT 5.445 7.03 5.605 8.07 ;
      RECT 11.92 7.03 12.08 8.07 ;
      RECT 18.395 7.03 18.555 8.07 ;
      RECT 24.4 7.03 24.56 8.07 ;
      RECT 0.35 7.86 0.61 8.07 ;
      RECT 14.27 7.86 14.53 8.07 ;
      RECT 36.35 7.86 36.61 8.07 ;
  END
END herecov_stack

END LIBRARY
