VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO ddpl_and2_x1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ddpl_and2_x1 0 0 ;
  SIZE 11.04 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1300 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 8.015 1.465 8.305 1.785 ;
        RECT 8.015 1.465 8.305 1.785 ;
        RECT 8.03 1.545 8.29 1.705 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1300 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.255 1.465 2.545 1.785 ;
        RECT 2.255 1.465 2.545 1.785 ;
        RECT 2.32 1.545 2.73 1.705 ;
        RECT 2.52 1.375 2.78 1.535 ;
        RECT 2.545 1.535 2.57 1.545 ;
        RECT 2.545 1.535 2.57 1.545 ;
        RECT 2.57 1.375 2.73 1.705 ;
    END
  END A_N
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.3900 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 5.615 1.125 5.905 1.445 ;
        RECT 5.615 1.125 5.905 1.445 ;
        RECT 5.68 1.205 5.92 1.365 ;
        RECT 5.71 1.205 5.97 1.365 ;
        RECT 5.76 1.205 6.175 1.365 ;
        RECT 6.015 1.205 6.32 1.365 ;
        RECT 6.16 1.205 6.43 1.365 ;
        RECT 6.22 1.205 6.48 1.365 ;
        RECT 6.27 1.205 6.43 1.535 ;
        RECT 6.27 1.375 6.43 1.705 ;
        RECT 6.27 1.545 6.685 1.705 ;
        RECT 6.525 1.545 6.685 1.875 ;
        RECT 6.525 1.715 6.685 2.045 ;
        RECT 6.525 1.885 6.8 2.045 ;
        RECT 6.64 1.885 6.8 2.215 ;
        RECT 6.64 2.055 6.94 2.215 ;
        RECT 6.78 2.055 7.195 2.215 ;
        RECT 6.8 1.97 6.97 2.055 ;
        RECT 6.97 2.03 7.26 2.24 ;
    END
  END B
  PIN B_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.3900 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.99 1.205 1.25 1.365 ;
        RECT 1.04 1.205 1.455 1.365 ;
        RECT 1.135 1.365 1.295 1.52 ;
        RECT 1.23 1.52 1.52 1.73 ;
        RECT 1.295 1.125 1.585 1.445 ;
        RECT 1.295 1.125 1.585 1.445 ;
        RECT 1.295 1.205 1.455 1.535 ;
        RECT 1.295 1.205 1.52 1.365 ;
        RECT 1.295 1.375 1.455 1.705 ;
        RECT 1.455 1.445 1.585 1.52 ;
    END
  END B_N
  PIN CK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2860 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 4.115 2.54 4.375 2.7 ;
        RECT 4.165 2.54 4.4 2.7 ;
        RECT 4.175 2.46 4.465 2.78 ;
        RECT 4.175 2.46 4.465 2.78 ;
    END
  END CK
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.4420 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 4.655 2.46 4.945 2.78 ;
        RECT 4.655 2.46 4.945 2.78 ;
        RECT 4.72 2.54 5.155 2.7 ;
        RECT 4.945 2.285 4.995 2.54 ;
        RECT 4.945 2.7 4.995 2.955 ;
        RECT 4.995 0.6 5.155 0.86 ;
        RECT 4.995 0.695 5.155 1.025 ;
        RECT 4.995 0.865 5.155 1.04 ;
        RECT 4.995 0.88 5.155 1.195 ;
        RECT 4.995 1.035 5.36 1.195 ;
        RECT 4.995 2.24 5.155 2.555 ;
        RECT 4.995 2.24 5.36 2.4 ;
        RECT 4.995 2.395 5.155 2.7 ;
        RECT 4.995 2.6 5.155 3.2 ;
        RECT 5.2 1.035 5.36 1.24 ;
        RECT 5.2 1.08 5.36 1.365 ;
        RECT 5.2 1.205 5.36 1.535 ;
        RECT 5.2 1.375 5.36 1.705 ;
        RECT 5.2 1.545 5.36 1.875 ;
        RECT 5.2 1.715 5.36 2.045 ;
        RECT 5.2 1.885 5.36 2.215 ;
        RECT 5.2 2.055 5.36 2.385 ;
        RECT 5.2 2.225 5.36 2.4 ;
    END
  END Y
  PIN Y_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.4420 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.23 2.945 1.52 3.155 ;
        RECT 1.295 2.89 1.585 3.21 ;
        RECT 1.295 2.89 1.585 3.21 ;
        RECT 1.295 2.97 1.52 3.13 ;
    END
  END Y_N
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 11.04 4 ;
        RECT 0.785 2.6 0.945 3.2 ;
        RECT 0.785 3.075 0.945 3.56 ;
        RECT 0.785 3.4 0.945 3.86 ;
        RECT 3.335 2.92 3.495 3.18 ;
        RECT 3.335 3.075 3.495 3.56 ;
        RECT 3.335 3.4 3.495 3.86 ;
        RECT 4.485 3.02 4.645 3.28 ;
        RECT 4.485 3.075 4.645 3.56 ;
        RECT 4.485 3.4 4.645 3.86 ;
        RECT 5.505 2.6 5.665 3.2 ;
        RECT 5.505 3.075 5.84 3.235 ;
        RECT 5.68 3.075 5.84 3.56 ;
        RECT 5.68 3.4 5.84 3.86 ;
        RECT 8.565 2.92 8.725 3.18 ;
        RECT 8.565 3.075 8.725 3.56 ;
        RECT 8.565 3.4 8.725 3.86 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 11.04 0.22 ;
        RECT 0.785 -0.08 0.945 0.38 ;
        RECT 0.785 0.22 0.945 0.685 ;
        RECT 0.785 0.6 0.945 0.86 ;
        RECT 3.845 -0.08 4.005 0.38 ;
        RECT 3.845 0.22 4.005 0.685 ;
        RECT 3.845 0.5 4.005 0.76 ;
        RECT 5.505 -0.08 5.665 0.38 ;
        RECT 5.505 0.22 5.665 0.685 ;
        RECT 5.505 0.6 5.665 0.86 ;
        RECT 6.525 -0.08 6.685 0.38 ;
        RECT 6.525 0.22 6.685 0.685 ;
        RECT 6.525 0.6 6.685 0.86 ;
        RECT 9.585 -0.08 9.745 0.38 ;
        RECT 9.585 0.22 9.745 0.685 ;
        RECT 9.585 0.6 9.745 0.86 ;
        RECT 10.605 -0.08 10.765 0.38 ;
        RECT 10.605 0.22 10.765 0.685 ;
        RECT 10.605 0.6 10.765 0.86 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.21 0.48 0.5 0.71 ;
      RECT 0.21 2.945 0.5 3.155 ;
      RECT 0.275 0.6 0.435 0.86 ;
      RECT 0.275 2.6 0.435 3.2 ;
      RECT 0.48 1.205 0.74 1.365 ;
      RECT 0.53 1.205 0.69 1.535 ;
      RECT 0.53 1.375 0.69 1.705 ;
      RECT 0.53 1.545 0.945 1.705 ;
      RECT 0.785 1.545 0.945 1.875 ;
      RECT 0.785 1.715 0.945 2.045 ;
      RECT 0.785 1.885 1.04 2.045 ;
      RECT 0.88 1.885 1.04 2.215 ;
      RECT 0.88 2.055 1.2 2.215 ;
      RECT 1.04 2.055 1.455 2.215 ;
      RECT 1.23 0.48 1.52 0.71 ;
      RECT 1.245 2.395 1.505 2.555 ;
      RECT 1.295 0.6 1.455 0.86 ;
      RECT 1.295 2.055 1.52 2.215 ;
      RECT 1.295 2.395 1.52 2.555 ;
      RECT 1.36 2.055 1.71 2.215 ;
      RECT 1.36 2.395 1.71 2.555 ;
      RECT 1.55 2.055 1.965 2.215 ;
      RECT 1.55 2.395 1.965 2.555 ;
      RECT 1.79 1.715 2.05 1.875 ;
      RECT 1.79 2.395 2.05 2.555 ;
      RECT 1.805 0.6 1.965 0.86 ;
      RECT 1.805 0.695 1.965 1.025 ;
      RECT 1.805 0.865 2 1.025 ;
      RECT 1.805 2.055 2 2.215 ;
      RECT 1.805 2.395 1.965 2.7 ;
      RECT 1.805 2.54 1.965 2.725 ;
      RECT 1.805 2.565 1.965 2.895 ;
      RECT 1.805 2.735 1.965 2.9 ;
      RECT 1.805 2.74 2 2.9 ;
      RECT 1.84 0.865 2 1.04 ;
      RECT 1.84 0.88 2 1.195 ;
      RECT 1.84 1.035 2 1.24 ;
      RECT 1.84 1.08 2 1.365 ;
      RECT 1.84 1.205 2 1.535 ;
      RECT 1.84 1.375 2 1.705 ;
      RECT 1.84 1.545 2 1.875 ;
      RECT 1.84 2.055 2.22 2.215 ;
      RECT 1.84 2.74 2.22 2.9 ;
      RECT 10 1.205 10.255 1.365 ;
      RECT 10.03 0.48 10.32 0.71 ;
      RECT 10.095 0.6 10.255 0.86 ;
      RECT 10.095 1.205 10.51 1.365 ;
      RECT 10.3 1.205 10.56 1.365 ;
      RECT 2.06 2.055 2.475 2.215 ;
      RECT 2.06 2.74 2.475 2.9 ;
      RECT 2.25 0.48 2.54 0.71 ;
      RECT 2.315 0.6 2.475 0.86 ;
      RECT 2.315 2.055 2.48 2.215 ;
      RECT 2.315 2.74 2.48 2.9 ;
      RECT 2.32 2.055 2.73 2.215 ;
      RECT 2.32 2.74 2.73 2.9 ;
      RECT 2.52 2.395 2.78 2.555 ;
      RECT 2.57 2.055 2.96 2.215 ;
      RECT 2.57 2.395 2.73 2.7 ;
      RECT 2.57 2.54 2.73 2.725 ;
      RECT 2.57 2.565 2.73 2.895 ;
      RECT 2.57 2.735 2.73 2.9 ;
      RECT 2.57 2.74 2.96 2.9 ;
      RECT 2.8 2.055 2.985 2.215 ;
      RECT 2.8 2.74 2.985 2.9 ;
      RECT 2.825 0.6 2.985 0.86 ;
      RECT 2.825 0.695 2.985 1.025 ;
      RECT 2.825 0.865 2.985 1.04 ;
      RECT 2.825 0.88 2.985 1.195 ;
      RECT 2.825 1.035 3.24 1.195 ;
      RECT 2.825 2.055 3.24 2.215 ;
      RECT 2.825 2.74 2.985 2.98 ;
      RECT 2.825 2.82 2.985 3.065 ;
      RECT 2.825 2.92 2.985 3.18 ;
      RECT 3.03 1.715 3.29 1.875 ;
      RECT 3.08 1.035 3.24 1.24 ;
      RECT 3.08 1.08 3.24 1.365 ;
      RECT 3.08 1.205 3.24 1.535 ;
      RECT 3.08 1.375 3.24 1.705 ;
      RECT 3.08 1.545 3.24 1.875 ;
      RECT 3.08 2.055 3.44 2.215 ;
      RECT 3.27 0.48 3.56 0.71 ;
      RECT 3.27 2.515 3.56 2.725 ;
      RECT 3.28 2.055 3.495 2.215 ;
      RECT 3.335 0.6 3.495 0.86 ;
      RECT 3.335 2.055 3.495 2.385 ;
      RECT 3.335 2.055 3.75 2.215 ;
      RECT 3.335 2.225 3.495 2.4 ;
      RECT 3.335 2.24 3.495 2.555 ;
      RECT 3.335 2.395 3.495 2.7 ;
      RECT 3.54 1.205 3.8 1.365 ;
      RECT 3.59 1.205 3.92 1.365 ;
      RECT 3.59 2.055 3.92 2.215 ;
      RECT 3.685 1.365 3.845 1.52 ;
      RECT 3.76 1.08 3.92 1.365 ;
      RECT 3.76 1.08 4.005 1.24 ;
      RECT 3.76 2.055 4.005 2.215 ;
      RECT 3.78 1.52 4.07 1.73 ;
      RECT 3.78 2.945 4.07 3.225 ;
      RECT 3.845 1.08 4.005 1.365 ;
      RECT 3.845 1.205 4.005 1.535 ;
      RECT 3.845 1.375 4.005 1.705 ;
      RECT 3.845 2.055 4.325 2.215 ;
      RECT 3.845 3.02 4.005 3.28 ;
      RECT 4.165 1.885 4.325 2.215 ;
      RECT 4.165 1.885 4.4 2.045 ;
      RECT 4.24 0.65 4.4 0.855 ;
      RECT 4.24 0.65 4.645 0.81 ;
      RECT 4.24 0.695 4.4 1.025 ;
      RECT 4.24 0.865 4.4 1.04 ;
      RECT 4.24 0.88 4.4 1.195 ;
      RECT 4.24 1.035 4.4 1.24 ;
      RECT 4.24 1.08 4.4 1.365 ;
      RECT 4.24 1.205 4.645 1.365 ;
      RECT 4.24 1.885 4.645 2.045 ;
      RECT 4.485 0.5 4.645 0.76 ;
      RECT 4.485 1.205 4.645 1.535 ;
      RECT 4.485 1.375 4.88 1.535 ;
      RECT 4.485 1.715 4.645 2.045 ;
      RECT 4.485 1.715 4.88 1.875 ;
      RECT 4.67 1.375 4.93 1.535 ;
      RECT 4.72 1.375 4.88 1.705 ;
      RECT 4.72 1.545 4.88 1.875 ;
      RECT 5.63 1.715 5.89 1.875 ;
      RECT 5.68 1.715 5.84 2.045 ;
      RECT 5.68 1.885 5.84 2.215 ;
      RECT 5.68 2.055 5.84 2.385 ;
      RECT 5.68 2.225 5.84 2.4 ;
      RECT 5.68 2.24 5.92 2.4 ;
      RECT 5.76 2.24 6.175 2.4 ;
      RECT 5.95 0.48 6.24 0.71 ;
      RECT 5.965 2.735 6.225 2.895 ;
      RECT 6.015 0.6 6.175 0.86 ;
      RECT 6.015 2.24 6.32 2.4 ;
      RECT 6.015 2.735 6.32 2.895 ;
      RECT 6.16 2.24 6.43 2.4 ;
      RECT 6.16 2.735 6.43 2.895 ;
      RECT 6.27 2.24 6.43 2.555 ;
      RECT 6.27 2.395 6.685 2.555 ;
      RECT 6.27 2.735 6.43 2.9 ;
      RECT 6.27 2.74 6.43 2.98 ;
      RECT 6.27 2.82 6.43 3.065 ;
      RECT 6.27 2.905 6.685 3.065 ;
      RECT 6.525 2.395 6.8 2.555 ;
      RECT 6.525 2.905 6.8 3.065 ;
      RECT 6.64 2.395 6.8 2.7 ;
      RECT 6.64 2.54 6.94 2.7 ;
      RECT 6.64 2.905 6.94 3.065 ;
      RECT 6.78 2.54 7.195 2.7 ;
      RECT 6.78 2.905 7.195 3.065 ;
      RECT 6.97 1.01 7.26 1.22 ;
      RECT 6.97 1.455 7.26 1.73 ;
      RECT 7.035 0.6 7.195 0.86 ;
      RECT 7.035 0.695 7.195 1.025 ;
      RECT 7.035 0.865 7.195 1.04 ;
      RECT 7.035 0.88 7.195 1.195 ;
      RECT 7.035 1.545 7.28 1.705 ;
      RECT 7.035 2.54 7.28 2.7 ;
      RECT 7.035 2.905 7.28 3.065 ;
      RECT 7.07 1.545 7.33 1.705 ;
      RECT 7.12 2.54 7.45 2.7 ;
      RECT 7.12 2.905 7.45 3.065 ;
      RECT 7.24 2.565 7.5 2.725 ;
      RECT 7.29 2.54 7.45 2.725 ;
      RECT 7.29 2.905 7.705 3.065 ;
      RECT 7.545 0.6 7.705 0.86 ;
      RECT 7.545 0.695 7.705 1.025 ;
      RECT 7.545 0.865 7.705 1.04 ;
      RECT 7.545 0.88 7.705 1.195 ;
      RECT 7.545 1.035 7.705 1.24 ;
      RECT 7.545 1.08 7.705 1.365 ;
      RECT 7.545 1.205 7.705 1.535 ;
      RECT 7.545 1.375 7.705 1.705 ;
      RECT 7.545 1.545 7.76 1.705 ;
      RECT 7.545 2.905 7.76 3.065 ;
      RECT 7.6 1.545 7.76 1.875 ;
      RECT 7.6 1.715 7.76 2.045 ;
      RECT 7.6 1.885 7.76 2.215 ;
      RECT 7.6 2.055 7.76 2.385 ;
      RECT 7.6 2.225 7.76 2.4 ;
      RECT 7.6 2.24 7.96 2.4 ;
      RECT 7.6 2.905 7.96 3.065 ;
      RECT 7.8 2.24 7.96 2.555 ;
      RECT 7.8 2.395 7.96 2.7 ;
      RECT 7.8 2.54 7.96 2.725 ;
      RECT 7.8 2.54 8.215 2.7 ;
      RECT 7.8 2.565 7.96 2.895 ;
      RECT 7.8 2.735 7.96 2.9 ;
      RECT 7.8 2.74 7.96 2.98 ;
      RECT 7.8 2.82 7.96 3.065 ;
      RECT 7.8 2.905 8.215 3.065 ;
      RECT 7.96 2.225 8.055 2.54 ;
      RECT 7.99 1.01 8.28 1.22 ;
      RECT 8.055 0.6 8.215 0.86 ;
      RECT 8.055 0.695 8.215 1.025 ;
      RECT 8.055 0.865 8.215 1.04 ;
      RECT 8.055 0.88 8.215 1.195 ;
      RECT 8.055 2.225 8.215 2.4 ;
      RECT 8.055 2.225 8.24 2.385 ;
      RECT 8.055 2.24 8.215 2.555 ;
      RECT 8.055 2.395 8.215 2.7 ;
      RECT 8.055 2.92 8.215 3.18 ;
      RECT 8.08 2.225 8.47 2.385 ;
      RECT 8.31 2.055 8.47 2.385 ;
      RECT 8.31 2.055 8.72 2.215 ;
      RECT 8.56 0.865 8.72 1.04 ;
      RECT 8.56 0.865 8.725 1.025 ;
      RECT 8.56 0.88 8.72 1.195 ;
      RECT 8.56 1.035 8.72 1.24 ;
      RECT 8.56 1.08 8.72 1.365 ;
      RECT 8.56 1.205 8.72 1.535 ;
      RECT 8.56 1.375 8.72 1.705 ;
      RECT 8.56 1.545 8.72 1.875 ;
      RECT 8.56 1.715 8.72 2.045 ;
      RECT 8.56 1.885 8.72 2.215 ;
      RECT 8.565 0.6 8.725 0.86 ;
      RECT 8.565 0.695 8.725 1.025 ;
      RECT 9.01 0.48 9.3 0.71 ;
      RECT 9.01 2.03 9.3 2.24 ;
      RECT 9.075 0.6 9.235 0.86 ;
      RECT 9.075 1.205 9.235 1.535 ;
      RECT 9.075 1.205 9.49 1.365 ;
      RECT 9.075 1.375 9.235 1.705 ;
      RECT 9.075 1.545 9.235 1.875 ;
      RECT 9.075 1.715 9.235 2.045 ;
      RECT 9.075 1.885 9.235 2.215 ;
      RECT 9.28 1.205 9.54 1.365 ;
      RECT 9.33 1.205 9.68 1.365 ;
      RECT 9.52 1.205 9.745 1.365 ;
      RECT 9.585 1.205 10 1.365 ;
      RECT 9.79 1.205 10.05 1.365 ;
      RECT 9.84 1.205 10.16 1.365 ;
    LAYER Metal2 ;
      RECT 0.21 0.505 0.5 0.705 ;
      RECT 0.21 2.95 0.5 3.15 ;
      RECT 0.255 0.505 0.455 1.215 ;
      RECT 0.255 1.015 0.455 1.725 ;
      RECT 0.255 1.525 0.455 2.235 ;
      RECT 0.255 2.035 0.965 2.235 ;
      RECT 0.255 2.95 0.965 3.15 ;
      RECT 0.765 2.035 0.965 2.72 ;
      RECT 0.765 2.52 0.965 3.15 ;
      RECT 0.765 2.95 1.475 3.15 ;
      RECT 1.23 0.505 1.52 0.705 ;
      RECT 1.23 1.525 1.52 1.725 ;
      RECT 1.23 2.95 1.52 3.15 ;
      RECT 1.275 0.505 1.985 0.705 ;
      RECT 1.275 1.525 1.985 1.725 ;
      RECT 1.785 0.505 2.495 0.705 ;
      RECT 1.785 1.525 2.495 1.725 ;
      RECT 10.03 0.505 10.32 0.705 ;
      RECT 2.25 0.505 2.54 0.705 ;
      RECT 2.295 0.505 3.005 0.705 ;
      RECT 2.295 1.525 2.495 2.235 ;
      RECT 2.295 2.035 2.495 2.72 ;
      RECT 2.295 2.52 2.495 3.15 ;
      RECT 2.295 2.95 3.005 3.15 ;
      RECT 2.805 0.505 3.515 0.705 ;
      RECT 2.805 2.95 3.005 3.58 ;
      RECT 2.805 3.38 3.515 3.58 ;
      RECT 3.27 0.505 3.56 0.705 ;
      RECT 3.27 2.52 3.56 2.72 ;
      RECT 3.315 0.505 4.025 0.705 ;
      RECT 3.315 2.52 3.515 3.15 ;
      RECT 3.315 2.95 4.025 3.15 ;
      RECT 3.315 3.38 4.025 3.58 ;
      RECT 3.78 1.525 4.07 1.725 ;
      RECT 3.78 2.95 4.07 3.15 ;
      RECT 3.825 0.505 4.665 0.705 ;
      RECT 3.825 1.525 4.025 2.235 ;
      RECT 3.825 2.035 4.665 2.235 ;
      RECT 3.825 3.38 4.665 3.58 ;
      RECT 4.465 -0.1 4.665 0.705 ;
      RECT 4.465 -0.1 5.175 0.1 ;
      RECT 4.465 2.035 4.665 2.72 ;
      RECT 4.465 2.035 5.175 2.235 ;
      RECT 4.465 2.52 4.665 3.15 ;
      RECT 4.465 2.95 4.665 3.58 ;
      RECT 4.975 -0.1 5.685 0.1 ;
      RECT 4.975 1.525 5.175 2.235 ;
      RECT 4.975 1.525 5.685 1.725 ;
      RECT 5.485 -0.1 6.195 0.1 ;
      RECT 5.485 1.525 6.195 1.725 ;
      RECT 5.95 0.505 6.24 0.705 ;
      RECT 5.995 -0.1 6.195 0.705 ;
      RECT 5.995 1.525 6.705 1.725 ;
      RECT 6.505 1.525 7.215 1.725 ;
      RECT 6.97 1.015 7.26 1.215 ;
      RECT 6.97 1.525 7.26 1.725 ;
      RECT 6.97 2.035 7.26 2.235 ;
      RECT 7.015 1.015 7.725 1.215 ;
      RECT 7.015 2.035 7.725 2.235 ;
      RECT 7.525 1.015 8.235 1.215 ;
      RECT 7.525 2.035 8.235 2.235 ;
      RECT 7.99 1.015 8.28 1.215 ;
      RECT 8.035 1.015 8.74 1.215 ;
      RECT 8.035 2.035 8.74 2.235 ;
      RECT 8.54 1.015 9.255 1.215 ;
      RECT 8.54 2.035 9.255 2.235 ;
      RECT 9.01 0.505 9.3 0.705 ;
      RECT 9.01 2.035 9.3 2.235 ;
      RECT 9.055 0.505 9.255 1.215 ;
      RECT 9.055 0.505 9.765 0.705 ;
      RECT 9.565 0.505 10.275 0.705 ;
  END
END ddpl_and2_x1

END LIBRARY
