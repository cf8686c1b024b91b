VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO ddpl_buf_x1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ddpl_buf_x1 0 0 ;
  SIZE 3.84 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.0650 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.77 1.12 1.03 1.28 ;
        RECT 0.815 1.21 1.105 1.53 ;
        RECT 0.815 1.21 1.105 1.53 ;
        RECT 0.82 1.12 0.98 1.45 ;
        RECT 0.82 1.29 1.04 1.45 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.0650 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.735 1.21 3.025 1.53 ;
        RECT 2.735 1.21 3.025 1.53 ;
        RECT 2.8 1.29 3.02 1.45 ;
        RECT 2.81 1.12 3.07 1.28 ;
        RECT 2.86 1.12 3.02 1.45 ;
    END
  END A_N
  PIN CK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1300 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.755 2.3 0.82 2.455 ;
        RECT 0.755 2.38 0.82 2.455 ;
        RECT 0.755 2.455 1.045 2.665 ;
        RECT 0.77 2.14 1.03 2.3 ;
        RECT 0.815 2.06 1.105 2.38 ;
        RECT 0.815 2.06 1.105 2.38 ;
        RECT 0.82 2.14 0.98 2.4 ;
        RECT 0.82 2.14 1.04 2.3 ;
        RECT 0.82 2.24 0.98 2.47 ;
        RECT 0.82 2.31 1.04 2.47 ;
        RECT 0.82 2.48 1.04 2.64 ;
        RECT 0.88 2.31 1.04 2.51 ;
        RECT 0.88 2.35 1.04 2.64 ;
        RECT 1.04 2.38 1.105 2.455 ;
    END
  END CK
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.4420 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.295 2.06 1.585 2.38 ;
        RECT 1.295 2.06 1.585 2.38 ;
        RECT 1.33 1.46 1.49 1.79 ;
        RECT 1.33 1.46 1.52 1.62 ;
        RECT 1.33 1.63 1.49 1.96 ;
        RECT 1.33 1.8 1.49 2.13 ;
        RECT 1.33 1.97 1.52 2.13 ;
        RECT 1.36 1.08 1.52 1.28 ;
        RECT 1.36 1.08 1.745 1.24 ;
        RECT 1.36 1.12 1.52 1.45 ;
        RECT 1.36 1.29 1.52 1.62 ;
        RECT 1.36 1.97 1.52 2.3 ;
        RECT 1.36 2.14 1.52 2.4 ;
        RECT 1.36 2.24 1.745 2.4 ;
        RECT 1.36 2.35 1.52 2.64 ;
        RECT 1.36 2.35 1.745 2.51 ;
        RECT 1.36 2.48 1.52 2.7 ;
        RECT 1.36 2.54 1.745 2.7 ;
        RECT 1.52 2.51 1.745 2.54 ;
        RECT 1.585 0.6 1.745 0.86 ;
        RECT 1.585 0.78 1.745 1.11 ;
        RECT 1.585 0.95 1.745 1.13 ;
        RECT 1.585 0.97 1.745 1.24 ;
        RECT 1.585 2.24 1.745 2.47 ;
        RECT 1.585 2.31 1.745 2.51 ;
        RECT 1.585 2.6 1.745 3.2 ;
    END
  END Y
  PIN Y_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.4420 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.095 0.6 2.255 0.86 ;
        RECT 2.095 0.78 2.255 1.11 ;
        RECT 2.095 0.95 2.255 1.13 ;
        RECT 2.095 0.97 2.255 1.24 ;
        RECT 2.095 1.08 2.48 1.24 ;
        RECT 2.095 2.24 2.255 2.47 ;
        RECT 2.095 2.24 2.48 2.4 ;
        RECT 2.095 2.31 2.255 2.51 ;
        RECT 2.095 2.35 2.48 2.51 ;
        RECT 2.095 2.51 2.32 2.54 ;
        RECT 2.095 2.54 2.48 2.7 ;
        RECT 2.095 2.6 2.255 3.2 ;
        RECT 2.255 2.06 2.545 2.38 ;
        RECT 2.255 2.06 2.545 2.38 ;
        RECT 2.32 1.08 2.48 1.28 ;
        RECT 2.32 1.12 2.48 1.45 ;
        RECT 2.32 1.29 2.48 1.62 ;
        RECT 2.32 1.46 2.51 1.62 ;
        RECT 2.32 1.97 2.48 2.3 ;
        RECT 2.32 1.97 2.51 2.13 ;
        RECT 2.32 2.14 2.48 2.4 ;
        RECT 2.32 2.35 2.48 2.64 ;
        RECT 2.32 2.48 2.48 2.7 ;
        RECT 2.35 1.46 2.51 1.79 ;
        RECT 2.35 1.63 2.51 1.96 ;
        RECT 2.35 1.8 2.51 2.13 ;
    END
  END Y_N
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 3.84 4 ;
        RECT 1.075 2.92 1.235 3.18 ;
        RECT 1.075 2.99 1.235 3.32 ;
        RECT 1.075 3.16 1.235 3.56 ;
        RECT 1.075 3.4 1.235 3.86 ;
        RECT 2.605 2.92 2.765 3.18 ;
        RECT 2.605 2.99 2.765 3.32 ;
        RECT 2.605 3.16 2.765 3.56 ;
        RECT 2.605 3.4 2.765 3.86 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 3.84 0.22 ;
        RECT 1.075 -0.08 1.235 0.38 ;
        RECT 1.075 0.22 1.235 0.6 ;
        RECT 1.075 0.44 1.235 0.77 ;
        RECT 1.075 0.6 1.235 0.86 ;
        RECT 2.605 -0.08 2.765 0.38 ;
        RECT 2.605 0.22 2.765 0.6 ;
        RECT 2.605 0.44 2.765 0.77 ;
        RECT 2.605 0.6 2.765 0.86 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.35 1.63 0.61 1.79 ;
      RECT 0.4 0.78 0.56 1.11 ;
      RECT 0.4 0.78 0.725 0.94 ;
      RECT 0.4 0.95 0.56 1.13 ;
      RECT 0.4 0.97 0.56 1.24 ;
      RECT 0.4 1.08 0.56 1.28 ;
      RECT 0.4 1.12 0.56 1.45 ;
      RECT 0.4 1.29 0.56 1.62 ;
      RECT 0.4 1.46 0.56 1.79 ;
      RECT 0.4 1.63 0.56 1.96 ;
      RECT 0.4 1.8 0.56 2.13 ;
      RECT 0.4 1.97 0.56 2.3 ;
      RECT 0.4 2.14 0.56 2.4 ;
      RECT 0.4 2.24 0.56 2.47 ;
      RECT 0.4 2.31 0.56 2.51 ;
      RECT 0.4 2.35 0.56 2.64 ;
      RECT 0.4 2.48 0.56 2.7 ;
      RECT 0.4 2.54 0.56 2.81 ;
      RECT 0.4 2.65 0.56 2.98 ;
      RECT 0.4 2.82 0.56 3.13 ;
      RECT 0.4 2.97 0.725 3.13 ;
      RECT 0.56 2.74 0.565 2.97 ;
      RECT 0.565 0.6 0.725 0.86 ;
      RECT 0.565 2.92 0.725 3.18 ;
      RECT 1.775 1.435 2.065 1.75 ;
      RECT 2.735 2.06 3.025 2.38 ;
      RECT 2.735 2.38 2.8 2.455 ;
      RECT 2.795 2.455 3.085 2.665 ;
      RECT 2.8 2.31 2.96 2.51 ;
      RECT 2.8 2.31 3.02 2.47 ;
      RECT 2.8 2.35 2.96 2.64 ;
      RECT 2.81 2.14 3.07 2.3 ;
      RECT 2.86 2.14 3.02 2.4 ;
      RECT 2.86 2.24 3.02 2.47 ;
      RECT 3.02 2.3 3.085 2.455 ;
      RECT 3.115 0.6 3.275 0.86 ;
      RECT 3.115 0.78 3.44 0.94 ;
      RECT 3.115 2.92 3.275 3.18 ;
      RECT 3.115 2.97 3.44 3.13 ;
      RECT 3.23 1.63 3.49 1.79 ;
      RECT 3.275 2.74 3.28 2.97 ;
      RECT 3.28 0.78 3.44 1.11 ;
      RECT 3.28 0.95 3.44 1.13 ;
      RECT 3.28 0.97 3.44 1.24 ;
      RECT 3.28 1.08 3.44 1.28 ;
      RECT 3.28 1.12 3.44 1.45 ;
      RECT 3.28 1.29 3.44 1.62 ;
      RECT 3.28 1.46 3.44 1.79 ;
      RECT 3.28 1.63 3.44 1.96 ;
      RECT 3.28 1.8 3.44 2.13 ;
      RECT 3.28 1.97 3.44 2.3 ;
      RECT 3.28 2.14 3.44 2.4 ;
      RECT 3.28 2.24 3.44 2.47 ;
      RECT 3.28 2.31 3.44 2.51 ;
      RECT 3.28 2.35 3.44 2.64 ;
      RECT 3.28 2.48 3.44 2.7 ;
      RECT 3.28 2.54 3.44 2.81 ;
      RECT 3.28 2.65 3.44 2.98 ;
      RECT 3.28 2.82 3.44 3.13 ;
    LAYER Metal2 ;
      RECT 0.755 2.46 1.045 2.66 ;
      RECT 0.8 2.46 1.51 2.66 ;
      RECT 1.31 2.46 2.02 2.66 ;
      RECT 1.775 1.44 2.065 1.64 ;
      RECT 1.82 1.44 2.02 2.15 ;
      RECT 1.82 1.95 2.02 2.66 ;
      RECT 1.82 2.46 2.53 2.66 ;
      RECT 2.33 2.46 3.04 2.66 ;
      RECT 2.795 2.46 3.085 2.66 ;
  END
END ddpl_buf_x1

END LIBRARY
