VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO ddpl_xor2_x1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ddpl_xor2_x1 0 0 ;
  SIZE 11.52 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2496 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.205 1.63 3.465 1.79 ;
        RECT 3.215 1.46 3.505 1.78 ;
        RECT 3.215 1.46 3.505 1.78 ;
        RECT 3.255 1.54 3.415 1.79 ;
        RECT 3.255 1.54 3.44 1.7 ;
        RECT 3.255 1.63 3.415 1.96 ;
        RECT 3.255 1.8 3.44 1.96 ;
        RECT 3.28 1.8 3.67 1.96 ;
        RECT 3.415 1.635 3.51 1.8 ;
        RECT 3.415 1.78 3.51 1.8 ;
        RECT 3.415 1.79 3.51 1.8 ;
        RECT 3.465 1.63 3.51 1.8 ;
        RECT 3.505 1.46 3.51 1.8 ;
        RECT 3.51 1.63 3.67 1.96 ;
        RECT 3.51 1.63 3.92 1.79 ;
        RECT 3.76 1.63 4.18 1.79 ;
        RECT 4.02 1.63 4.4 1.79 ;
        RECT 4.24 1.63 4.5 1.79 ;
        RECT 4.34 1.63 4.82 1.79 ;
        RECT 4.595 1.775 4.885 1.985 ;
        RECT 4.66 1.63 4.82 1.96 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2496 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 5.615 2.215 5.905 2.425 ;
        RECT 5.68 2.14 5.84 2.4 ;
        RECT 5.68 2.14 6.095 2.3 ;
        RECT 5.935 2.14 6.32 2.3 ;
        RECT 6.16 2.14 6.35 2.3 ;
        RECT 6.19 2.14 6.8 2.3 ;
        RECT 6.64 2.14 6.86 2.3 ;
        RECT 6.7 2.14 7.18 2.3 ;
        RECT 7.02 2.14 7.28 2.3 ;
        RECT 7.12 2.14 7.5 2.3 ;
        RECT 7.34 2.14 7.76 2.3 ;
        RECT 7.6 2.14 8.01 2.3 ;
        RECT 7.85 1.8 8.01 2.13 ;
        RECT 7.85 1.8 8.24 1.96 ;
        RECT 7.85 1.97 8.01 2.3 ;
        RECT 8.01 1.96 8.015 2.22 ;
        RECT 8.015 1.72 8.305 2.04 ;
        RECT 8.015 1.72 8.305 2.04 ;
        RECT 8.055 1.63 8.315 1.79 ;
        RECT 8.08 1.8 8.265 1.96 ;
        RECT 8.105 1.63 8.265 1.96 ;
    END
  END A_N
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2496 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.815 1.89 1.105 2.21 ;
        RECT 0.815 1.89 1.105 2.21 ;
        RECT 0.84 2.625 1.13 2.835 ;
        RECT 0.855 1.97 1.115 2.13 ;
        RECT 0.88 1.97 1.065 2.13 ;
        RECT 0.905 1.97 1.065 2.3 ;
        RECT 0.905 2.14 1.065 2.4 ;
        RECT 0.905 2.24 1.065 2.47 ;
        RECT 0.905 2.31 1.065 2.64 ;
        RECT 0.905 2.48 1.065 2.7 ;
        RECT 0.905 2.54 1.065 2.81 ;
    END
  END B
  PIN B_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2496 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 5.135 1.55 5.425 1.87 ;
        RECT 5.135 1.55 5.425 1.87 ;
        RECT 5.2 1.63 5.36 1.96 ;
        RECT 5.2 1.8 5.585 1.96 ;
        RECT 5.375 1.63 5.635 1.79 ;
        RECT 5.425 1.63 5.585 1.96 ;
    END
  END B_N
  PIN CK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.4420 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 5.12 2.48 5.38 2.64 ;
        RECT 5.135 2.57 5.425 2.89 ;
        RECT 5.135 2.57 5.425 2.89 ;
        RECT 5.17 2.48 5.36 2.64 ;
        RECT 5.2 2.48 5.36 2.7 ;
        RECT 5.2 2.54 5.36 2.81 ;
        RECT 5.2 2.65 5.585 2.81 ;
        RECT 5.425 2.65 5.84 2.81 ;
        RECT 5.68 2.65 6.095 2.81 ;
        RECT 5.935 2.65 6.32 2.81 ;
        RECT 6.095 2.57 6.385 2.89 ;
        RECT 6.14 2.48 6.4 2.64 ;
        RECT 6.16 2.48 6.32 2.7 ;
        RECT 6.16 2.48 6.35 2.64 ;
        RECT 6.16 2.54 6.32 2.81 ;
    END
  END CK
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.4420 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.405 2.215 1.695 2.425 ;
        RECT 1.47 2.24 1.63 2.47 ;
        RECT 1.47 2.31 1.63 2.64 ;
        RECT 1.47 2.48 1.63 2.7 ;
        RECT 1.47 2.54 1.63 2.81 ;
        RECT 1.47 2.65 1.63 2.9 ;
        RECT 1.47 2.74 2 2.9 ;
        RECT 1.63 2.425 1.775 2.55 ;
        RECT 1.63 2.55 1.775 2.74 ;
        RECT 1.775 2.66 2.065 2.98 ;
        RECT 1.775 2.66 2.065 2.98 ;
        RECT 1.84 2.74 2.14 2.9 ;
        RECT 1.98 2.6 2.14 3.2 ;
    END
  END Y
  PIN Y_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.4420 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 9.38 2.6 9.54 3.2 ;
        RECT 9.38 2.74 9.68 2.9 ;
        RECT 9.455 2.66 9.745 2.98 ;
        RECT 9.455 2.66 9.745 2.98 ;
        RECT 9.52 2.74 10.05 2.9 ;
        RECT 9.745 2.425 9.89 2.55 ;
        RECT 9.745 2.55 9.89 2.74 ;
        RECT 9.825 2.215 10.115 2.425 ;
        RECT 9.89 2.24 10.05 2.47 ;
        RECT 9.89 2.31 10.05 2.64 ;
        RECT 9.89 2.48 10.05 2.7 ;
        RECT 9.89 2.54 10.05 2.81 ;
        RECT 9.89 2.65 10.05 2.9 ;
    END
  END Y_N
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 11.52 4 ;
        RECT 2.49 2.6 2.65 3.2 ;
        RECT 2.49 3.07 2.65 3.32 ;
        RECT 2.49 3.16 2.65 3.56 ;
        RECT 2.49 3.4 2.65 3.86 ;
        RECT 3.51 2.92 3.67 3.18 ;
        RECT 3.51 3.07 3.67 3.32 ;
        RECT 3.51 3.16 3.67 3.56 ;
        RECT 3.51 3.4 3.67 3.86 ;
        RECT 4.66 3.02 4.82 3.28 ;
        RECT 4.66 3.16 4.82 3.56 ;
        RECT 4.66 3.4 4.82 3.86 ;
        RECT 6.7 3.02 6.86 3.28 ;
        RECT 6.7 3.16 6.86 3.56 ;
        RECT 6.7 3.4 6.86 3.86 ;
        RECT 7.85 2.92 8.01 3.18 ;
        RECT 7.85 3.07 8.01 3.32 ;
        RECT 7.85 3.16 8.01 3.56 ;
        RECT 7.85 3.4 8.01 3.86 ;
        RECT 8.87 2.6 9.03 3.2 ;
        RECT 8.87 3.07 9.03 3.32 ;
        RECT 8.87 3.16 9.03 3.56 ;
        RECT 8.87 3.4 9.03 3.86 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 11.52 0.22 ;
        RECT 0.65 -0.08 0.81 0.38 ;
        RECT 0.65 0.22 0.81 0.6 ;
        RECT 0.65 0.44 0.81 0.71 ;
        RECT 0.65 0.55 0.81 0.77 ;
        RECT 0.65 0.66 0.81 1.26 ;
        RECT 2.49 -0.08 2.65 0.38 ;
        RECT 2.49 0.22 2.65 0.6 ;
        RECT 2.49 0.44 2.65 0.71 ;
        RECT 2.49 0.6 2.65 0.86 ;
        RECT 4.66 -0.08 4.82 0.38 ;
        RECT 4.66 0.22 4.82 0.6 ;
        RECT 4.66 0.5 4.82 0.76 ;
        RECT 5.68 -0.08 5.84 0.38 ;
        RECT 5.68 0.22 5.84 0.6 ;
        RECT 5.68 0.44 5.84 0.71 ;
        RECT 5.68 0.55 5.84 0.77 ;
        RECT 5.68 0.66 5.84 1.26 ;
        RECT 5.68 1.26 5.84 1.44 ;
        RECT 6.7 -0.08 6.86 0.38 ;
        RECT 6.7 0.22 6.86 0.6 ;
        RECT 6.7 0.5 6.86 0.76 ;
        RECT 8.87 -0.08 9.03 0.38 ;
        RECT 8.87 0.22 9.03 0.6 ;
        RECT 8.87 0.44 9.03 0.71 ;
        RECT 8.87 0.6 9.03 0.86 ;
        RECT 10.71 -0.08 10.87 0.38 ;
        RECT 10.71 0.22 10.87 0.6 ;
        RECT 10.71 0.44 10.87 0.71 ;
        RECT 10.71 0.55 10.87 0.77 ;
        RECT 10.71 0.66 10.87 1.26 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.4 1.54 0.56 1.79 ;
      RECT 0.4 1.54 0.81 1.7 ;
      RECT 0.4 1.63 0.56 1.96 ;
      RECT 0.4 1.8 0.56 2.13 ;
      RECT 0.4 1.97 0.56 2.3 ;
      RECT 0.4 2.14 0.56 2.4 ;
      RECT 0.4 2.24 0.56 2.47 ;
      RECT 0.4 2.31 0.56 2.64 ;
      RECT 0.4 2.48 0.56 2.7 ;
      RECT 0.4 2.54 0.56 2.81 ;
      RECT 0.4 2.65 0.56 2.9 ;
      RECT 0.4 2.74 0.56 2.98 ;
      RECT 0.4 2.82 0.56 3.13 ;
      RECT 0.4 2.97 0.56 3.15 ;
      RECT 0.4 2.99 0.56 3.23 ;
      RECT 0.4 3.07 0.81 3.23 ;
      RECT 0.65 1.54 1.04 1.7 ;
      RECT 0.65 3.07 1.04 3.23 ;
      RECT 0.84 3.045 1.13 3.255 ;
      RECT 0.88 1.54 1.065 1.7 ;
      RECT 0.905 1.54 1.22 1.7 ;
      RECT 0.905 3.07 1.22 3.23 ;
      RECT 1.06 1.29 1.22 1.62 ;
      RECT 1.06 1.29 1.375 1.45 ;
      RECT 1.06 1.46 1.22 1.7 ;
      RECT 1.06 3.07 1.375 3.23 ;
      RECT 1.13 3.23 1.215 3.32 ;
      RECT 1.215 1.08 1.375 1.28 ;
      RECT 1.215 1.08 1.52 1.24 ;
      RECT 1.215 1.12 1.375 1.45 ;
      RECT 1.215 3.07 1.375 3.32 ;
      RECT 1.215 3.16 1.52 3.32 ;
      RECT 1.225 1.065 1.47 1.08 ;
      RECT 1.36 1.08 1.63 1.24 ;
      RECT 1.36 3.16 1.63 3.32 ;
      RECT 1.375 1.24 1.47 1.415 ;
      RECT 1.405 0.855 1.695 1.065 ;
      RECT 1.42 1.63 1.68 1.79 ;
      RECT 1.42 3.16 1.68 3.32 ;
      RECT 1.47 0.66 1.63 1.26 ;
      RECT 1.47 1.63 2 1.79 ;
      RECT 1.84 1.63 2 1.96 ;
      RECT 1.84 1.8 2.14 1.96 ;
      RECT 1.915 0.855 2.205 1.065 ;
      RECT 1.98 0.6 2.14 0.86 ;
      RECT 1.98 0.78 2.14 1.04 ;
      RECT 1.98 1.8 2.14 2.13 ;
      RECT 1.98 1.97 2.395 2.13 ;
      RECT 10 1.08 10.305 1.24 ;
      RECT 10 3.16 10.305 3.32 ;
      RECT 10.05 1.065 10.295 1.08 ;
      RECT 10.05 1.24 10.145 1.415 ;
      RECT 10.145 1.08 10.305 1.28 ;
      RECT 10.145 1.12 10.305 1.45 ;
      RECT 10.145 1.29 10.46 1.45 ;
      RECT 10.145 3.07 10.305 3.32 ;
      RECT 10.145 3.07 10.46 3.23 ;
      RECT 10.3 1.29 10.46 1.62 ;
      RECT 10.3 1.46 10.46 1.7 ;
      RECT 10.3 1.54 10.615 1.7 ;
      RECT 10.3 3.07 10.615 3.23 ;
      RECT 10.305 3.23 10.39 3.32 ;
      RECT 10.39 2.625 10.68 2.835 ;
      RECT 10.39 3.045 10.68 3.255 ;
      RECT 10.405 1.97 10.665 2.13 ;
      RECT 10.415 1.89 10.705 2.21 ;
      RECT 10.455 1.54 10.64 1.7 ;
      RECT 10.455 1.97 10.615 2.3 ;
      RECT 10.455 2.14 10.615 2.4 ;
      RECT 10.455 2.24 10.615 2.47 ;
      RECT 10.455 2.31 10.615 2.64 ;
      RECT 10.455 2.48 10.615 2.7 ;
      RECT 10.455 2.54 10.615 2.81 ;
      RECT 10.48 1.54 10.87 1.7 ;
      RECT 10.48 3.07 10.87 3.23 ;
      RECT 10.71 1.54 11.12 1.7 ;
      RECT 10.71 3.07 11.12 3.23 ;
      RECT 10.96 1.54 11.12 1.79 ;
      RECT 10.96 1.63 11.12 1.96 ;
      RECT 10.96 1.8 11.12 2.13 ;
      RECT 10.96 1.97 11.12 2.3 ;
      RECT 10.96 2.14 11.12 2.4 ;
      RECT 10.96 2.24 11.12 2.47 ;
      RECT 10.96 2.31 11.12 2.64 ;
      RECT 10.96 2.48 11.12 2.7 ;
      RECT 10.96 2.54 11.12 2.81 ;
      RECT 10.96 2.65 11.12 2.9 ;
      RECT 10.96 2.74 11.12 2.98 ;
      RECT 10.96 2.82 11.12 3.13 ;
      RECT 10.96 2.97 11.12 3.15 ;
      RECT 10.96 2.99 11.12 3.23 ;
      RECT 2.185 1.29 2.445 1.45 ;
      RECT 2.235 1.29 2.48 1.45 ;
      RECT 2.235 1.97 2.48 2.13 ;
      RECT 2.32 1.29 2.65 1.45 ;
      RECT 2.32 1.97 2.48 2.3 ;
      RECT 2.32 2.14 2.65 2.3 ;
      RECT 2.425 1.265 2.715 1.475 ;
      RECT 2.49 2.14 2.96 2.3 ;
      RECT 2.8 2.14 3.16 2.3 ;
      RECT 2.935 0.855 3.225 1.065 ;
      RECT 2.935 3.045 3.225 3.29 ;
      RECT 3 0.66 3.16 1.26 ;
      RECT 3 2.14 3.16 2.4 ;
      RECT 3 2.24 3.415 2.4 ;
      RECT 3 2.92 3.16 3.18 ;
      RECT 3.255 2.24 3.415 2.47 ;
      RECT 3.255 2.31 3.415 2.64 ;
      RECT 3.255 2.48 3.415 2.7 ;
      RECT 3.255 2.54 3.44 2.7 ;
      RECT 3.28 2.54 3.67 2.7 ;
      RECT 3.445 0.855 3.735 1.065 ;
      RECT 3.51 0.66 3.67 1.26 ;
      RECT 3.51 2.54 3.92 2.7 ;
      RECT 3.76 2.54 4.18 2.7 ;
      RECT 3.955 0.855 4.245 1.065 ;
      RECT 3.955 3.045 4.35 3.255 ;
      RECT 4.02 0.5 4.18 0.76 ;
      RECT 4.02 0.65 4.18 0.94 ;
      RECT 4.02 0.78 4.4 0.94 ;
      RECT 4.02 0.88 4.4 1.04 ;
      RECT 4.02 2.54 4.18 2.81 ;
      RECT 4.02 2.65 4.4 2.81 ;
      RECT 4.02 3.02 4.18 3.28 ;
      RECT 4.24 0.78 4.4 1.04 ;
      RECT 4.24 2.65 4.5 2.81 ;
      RECT 4.34 2.65 4.82 2.81 ;
      RECT 4.595 2.625 4.885 2.835 ;
      RECT 5.105 0.855 5.395 1.065 ;
      RECT 5.17 0.66 5.33 1.26 ;
      RECT 5.885 1.63 6.145 1.79 ;
      RECT 5.935 1.63 6.095 1.96 ;
      RECT 5.935 1.8 6.32 1.96 ;
      RECT 6.095 1.55 6.385 1.87 ;
      RECT 6.125 0.855 6.415 1.065 ;
      RECT 6.16 1.63 6.32 1.96 ;
      RECT 6.19 0.66 6.35 1.26 ;
      RECT 6.635 2.625 6.925 2.835 ;
      RECT 6.7 2.65 7.18 2.81 ;
      RECT 7.02 2.65 7.28 2.81 ;
      RECT 7.12 0.78 7.28 1.04 ;
      RECT 7.12 0.78 7.5 0.94 ;
      RECT 7.12 0.88 7.5 1.04 ;
      RECT 7.12 2.54 7.28 2.81 ;
      RECT 7.12 2.54 7.5 2.7 ;
      RECT 7.17 3.045 7.565 3.255 ;
      RECT 7.275 0.855 7.565 1.065 ;
      RECT 7.34 0.5 7.5 0.76 ;
      RECT 7.34 0.65 7.5 0.94 ;
      RECT 7.34 2.54 7.76 2.7 ;
      RECT 7.34 3.02 7.5 3.28 ;
      RECT 7.6 2.54 8.01 2.7 ;
      RECT 7.785 0.855 8.075 1.065 ;
      RECT 7.85 0.66 8.01 1.26 ;
      RECT 7.85 2.54 8.24 2.7 ;
      RECT 8.08 2.54 8.265 2.7 ;
      RECT 8.105 2.48 8.265 2.7 ;
      RECT 8.105 2.48 8.52 2.64 ;
      RECT 8.295 0.855 8.585 1.065 ;
      RECT 8.295 3.045 8.585 3.29 ;
      RECT 8.36 0.66 8.52 1.26 ;
      RECT 8.36 2.24 8.52 2.47 ;
      RECT 8.36 2.24 8.72 2.4 ;
      RECT 8.36 2.31 8.52 2.64 ;
      RECT 8.36 2.92 8.52 3.18 ;
      RECT 8.56 1.97 8.72 2.3 ;
      RECT 8.56 1.97 9.03 2.13 ;
      RECT 8.56 2.14 8.72 2.4 ;
      RECT 8.805 1.265 9.095 1.475 ;
      RECT 8.87 1.29 9.2 1.45 ;
      RECT 8.87 1.97 9.2 2.13 ;
      RECT 9.04 1.29 9.285 1.45 ;
      RECT 9.04 1.97 9.285 2.13 ;
      RECT 9.075 1.29 9.335 1.45 ;
      RECT 9.125 1.97 9.54 2.13 ;
      RECT 9.315 0.855 9.605 1.065 ;
      RECT 9.38 0.6 9.54 0.86 ;
      RECT 9.38 0.78 9.54 1.04 ;
      RECT 9.38 1.8 9.54 2.13 ;
      RECT 9.38 1.8 9.68 1.96 ;
      RECT 9.52 1.63 10.05 1.79 ;
      RECT 9.52 1.63 9.68 1.96 ;
      RECT 9.825 0.855 10.115 1.065 ;
      RECT 9.84 1.63 10.1 1.79 ;
      RECT 9.84 3.16 10.1 3.32 ;
      RECT 9.89 0.66 10.05 1.26 ;
      RECT 9.89 1.08 10.16 1.24 ;
      RECT 9.89 3.16 10.16 3.32 ;
    LAYER Metal2 ;
      RECT 0.38 2.63 0.58 3.25 ;
      RECT 0.38 2.63 1.085 2.83 ;
      RECT 0.38 3.05 0.58 3.88 ;
      RECT 0.38 3.68 1.085 3.88 ;
      RECT 0.84 2.63 1.13 2.83 ;
      RECT 0.84 3.05 1.13 3.25 ;
      RECT 0.885 3.05 1.65 3.25 ;
      RECT 0.885 3.68 1.65 3.88 ;
      RECT 1.405 0.86 1.695 1.06 ;
      RECT 1.405 2.22 1.695 2.42 ;
      RECT 1.45 0.42 1.65 1.06 ;
      RECT 1.45 0.42 2.16 0.62 ;
      RECT 1.45 1.27 1.65 1.98 ;
      RECT 1.45 1.27 2.16 1.47 ;
      RECT 1.45 1.78 1.65 2.42 ;
      RECT 1.45 3.05 2.16 3.25 ;
      RECT 1.45 3.68 2.16 3.88 ;
      RECT 1.915 0.86 2.205 1.06 ;
      RECT 1.96 0.42 2.67 0.62 ;
      RECT 1.96 0.86 2.16 1.47 ;
      RECT 1.96 3.05 2.67 3.25 ;
      RECT 1.96 3.68 2.67 3.88 ;
      RECT 10.39 2.63 10.68 2.83 ;
      RECT 10.39 3.05 10.68 3.25 ;
      RECT 10.435 2.63 11.14 2.83 ;
      RECT 10.435 3.68 11.14 3.88 ;
      RECT 10.94 2.63 11.14 3.25 ;
      RECT 10.94 3.05 11.14 3.88 ;
      RECT 2.425 1.27 2.715 1.47 ;
      RECT 2.47 0.42 3.18 0.62 ;
      RECT 2.47 1.27 3.18 1.47 ;
      RECT 2.47 3.05 3.18 3.25 ;
      RECT 2.47 3.68 3.18 3.88 ;
      RECT 2.935 0.86 3.225 1.06 ;
      RECT 2.935 3.05 3.225 3.25 ;
      RECT 2.98 0.42 3.18 1.06 ;
      RECT 2.98 1.27 3.69 1.47 ;
      RECT 2.98 3.68 3.69 3.88 ;
      RECT 3.445 0.86 3.735 1.06 ;
      RECT 3.49 0.42 3.69 1.06 ;
      RECT 3.49 0.42 4.2 0.62 ;
      RECT 3.49 1.27 3.69 1.98 ;
      RECT 3.49 1.27 4.2 1.47 ;
      RECT 3.49 1.78 3.69 2.42 ;
      RECT 3.49 2.22 3.69 2.83 ;
      RECT 3.49 2.63 3.69 3.25 ;
      RECT 3.49 3.05 4.2 3.25 ;
      RECT 3.49 3.68 4.2 3.88 ;
      RECT 3.955 0.86 4.245 1.06 ;
      RECT 3.955 3.05 4.245 3.25 ;
      RECT 4 0.42 4.84 0.62 ;
      RECT 4 0.86 4.2 1.47 ;
      RECT 4 1.27 4.84 1.47 ;
      RECT 4 3.68 4.84 3.88 ;
      RECT 4.595 1.78 4.885 1.98 ;
      RECT 4.595 2.63 4.885 2.83 ;
      RECT 4.64 0.42 4.84 1.06 ;
      RECT 4.64 0.86 5.35 1.06 ;
      RECT 4.64 1.27 5.35 1.47 ;
      RECT 4.64 1.78 5.35 1.98 ;
      RECT 4.64 2.63 5.35 2.83 ;
      RECT 4.64 3.68 5.35 3.88 ;
      RECT 5.105 0.86 5.395 1.06 ;
      RECT 5.15 1.27 5.86 1.47 ;
      RECT 5.15 1.78 5.86 1.98 ;
      RECT 5.15 2.22 5.35 2.83 ;
      RECT 5.15 2.22 5.86 2.42 ;
      RECT 5.15 3.68 5.86 3.88 ;
      RECT 5.615 2.22 5.905 2.42 ;
      RECT 5.66 1.27 6.37 1.47 ;
      RECT 5.66 1.78 6.37 1.98 ;
      RECT 5.66 3.68 6.37 3.88 ;
      RECT 6.125 0.86 6.415 1.06 ;
      RECT 6.17 0.86 6.88 1.06 ;
      RECT 6.17 1.27 6.88 1.47 ;
      RECT 6.17 1.78 6.37 2.42 ;
      RECT 6.17 2.22 6.37 2.83 ;
      RECT 6.17 2.63 6.88 2.83 ;
      RECT 6.17 3.68 6.88 3.88 ;
      RECT 6.635 2.63 6.925 2.83 ;
      RECT 6.68 0.42 6.88 1.06 ;
      RECT 6.68 0.42 7.52 0.62 ;
      RECT 6.68 1.27 7.52 1.47 ;
      RECT 6.68 3.68 7.52 3.88 ;
      RECT 7.275 0.86 7.565 1.06 ;
      RECT 7.275 3.05 7.565 3.25 ;
      RECT 7.32 0.42 8.03 0.62 ;
      RECT 7.32 0.86 7.52 1.47 ;
      RECT 7.32 1.27 8.03 1.47 ;
      RECT 7.32 3.05 8.03 3.25 ;
      RECT 7.32 3.68 8.03 3.88 ;
      RECT 7.785 0.86 8.075 1.06 ;
      RECT 7.83 0.42 8.03 1.06 ;
      RECT 7.83 1.27 8.03 1.98 ;
      RECT 7.83 1.27 8.54 1.47 ;
      RECT 7.83 1.78 8.03 2.42 ;
      RECT 7.83 2.22 8.03 2.83 ;
      RECT 7.83 2.63 8.03 3.25 ;
      RECT 7.83 3.68 8.54 3.88 ;
      RECT 8.295 0.86 8.585 1.06 ;
      RECT 8.295 3.05 8.585 3.25 ;
      RECT 8.34 0.42 8.54 1.06 ;
      RECT 8.34 0.42 9.05 0.62 ;
      RECT 8.34 1.27 9.05 1.47 ;
      RECT 8.34 3.05 9.05 3.25 ;
      RECT 8.34 3.68 9.05 3.88 ;
      RECT 8.805 1.27 9.095 1.47 ;
      RECT 8.85 0.42 9.56 0.62 ;
      RECT 8.85 3.05 9.56 3.25 ;
      RECT 8.85 3.68 9.56 3.88 ;
      RECT 9.315 0.86 9.605 1.06 ;
      RECT 9.36 0.42 10.07 0.62 ;
      RECT 9.36 0.86 9.56 1.47 ;
      RECT 9.36 1.27 10.07 1.47 ;
      RECT 9.36 3.05 10.07 3.25 ;
      RECT 9.36 3.68 10.07 3.88 ;
      RECT 9.825 0.86 10.115 1.06 ;
      RECT 9.825 2.22 10.115 2.42 ;
      RECT 9.87 0.42 10.07 1.06 ;
      RECT 9.87 1.27 10.07 1.98 ;
      RECT 9.87 1.78 10.07 2.42 ;
      RECT 9.87 3.05 10.635 3.25 ;
      RECT 9.87 3.68 10.635 3.88 ;
  END
END ddpl_xor2_x1

END LIBRARY
