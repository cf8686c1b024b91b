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
        RECT 0.375 1.325 0.585 1.755 ;
        RECT 0.375 1.325 0.585 1.755 ;
        RECT 0.4 1.46 0.725 1.62 ;
        RECT 0.515 1.46 0.775 1.62 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.0650 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.065 1.46 3.325 1.62 ;
        RECT 3.115 1.46 3.44 1.62 ;
        RECT 3.255 1.325 3.465 1.755 ;
        RECT 3.255 1.325 3.465 1.755 ;
    END
  END A_N
  PIN CK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1300 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.515 2.48 0.775 2.64 ;
        RECT 0.565 2.48 0.98 2.64 ;
        RECT 0.82 2.48 1.04 2.64 ;
        RECT 0.855 2.345 1.065 2.775 ;
        RECT 0.855 2.345 1.065 2.775 ;
        RECT 0.88 2.48 1.235 2.64 ;
        RECT 1.075 2.48 1.49 2.64 ;
        RECT 1.33 2.48 1.52 2.64 ;
        RECT 1.36 2.48 1.745 2.64 ;
        RECT 1.585 2.48 2 2.64 ;
        RECT 1.84 2.48 2.255 2.64 ;
        RECT 2.095 2.48 2.48 2.64 ;
        RECT 2.32 2.48 2.51 2.64 ;
        RECT 2.35 2.48 2.765 2.64 ;
        RECT 2.605 2.48 2.96 2.64 ;
        RECT 2.775 2.345 2.985 2.775 ;
        RECT 2.8 2.48 3.02 2.64 ;
        RECT 2.86 2.48 3.275 2.64 ;
        RECT 3.065 2.48 3.325 2.64 ;
    END
  END CK
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.3220 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.265 2.945 1.555 3.155 ;
        RECT 1.33 2.97 1.49 3.23 ;
        RECT 1.335 2.835 1.545 3.265 ;
        RECT 1.335 2.835 1.545 3.265 ;
    END
  END Y
  PIN Y_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.3220 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.285 2.945 2.575 3.155 ;
        RECT 2.295 2.835 2.505 3.265 ;
        RECT 2.295 2.835 2.505 3.265 ;
        RECT 2.35 2.97 2.51 3.23 ;
    END
  END Y_N
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 3.84 4 ;
        RECT 0.82 2.97 0.98 3.23 ;
        RECT 0.82 3.02 0.98 3.32 ;
        RECT 0.82 3.16 0.98 3.56 ;
        RECT 0.82 3.4 0.98 3.86 ;
        RECT 1.84 2.97 2 3.23 ;
        RECT 1.84 3.02 2 3.32 ;
        RECT 1.84 3.16 2 3.56 ;
        RECT 1.84 3.4 2 3.86 ;
        RECT 2.86 2.97 3.02 3.23 ;
        RECT 2.86 3.02 3.02 3.32 ;
        RECT 2.86 3.16 3.02 3.56 ;
        RECT 2.86 3.4 3.02 3.86 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 3.84 0.22 ;
        RECT 0.82 -0.08 0.98 0.38 ;
        RECT 0.82 0.22 0.98 0.6 ;
        RECT 0.82 0.44 0.98 0.77 ;
        RECT 0.82 0.6 0.98 0.86 ;
        RECT 2.86 -0.08 3.02 0.38 ;
        RECT 2.86 0.22 3.02 0.6 ;
        RECT 2.86 0.44 3.02 0.77 ;
        RECT 2.86 0.6 3.02 0.86 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.245 0.925 0.535 1.135 ;
      RECT 0.245 1.945 0.535 2.155 ;
      RECT 0.245 2.945 0.535 3.305 ;
      RECT 0.31 0.6 0.47 0.86 ;
      RECT 0.31 0.78 0.47 1.11 ;
      RECT 0.31 1.97 0.56 2.13 ;
      RECT 0.31 2.92 0.47 3.18 ;
      RECT 0.4 1.97 0.725 2.13 ;
      RECT 0.565 1.97 0.98 2.13 ;
      RECT 0.77 1.97 1.03 2.13 ;
      RECT 1.265 1.945 1.555 2.155 ;
      RECT 1.33 0.6 1.49 0.86 ;
      RECT 1.33 0.78 1.49 1.11 ;
      RECT 1.33 0.95 1.49 1.24 ;
      RECT 1.33 1.08 1.49 1.28 ;
      RECT 1.33 1.12 1.49 1.45 ;
      RECT 1.33 1.29 1.49 1.62 ;
      RECT 1.33 1.46 1.49 1.79 ;
      RECT 1.33 1.63 1.49 1.96 ;
      RECT 1.33 1.8 1.49 2.13 ;
      RECT 2.285 1.945 2.575 2.155 ;
      RECT 2.35 0.6 2.51 0.86 ;
      RECT 2.35 0.78 2.51 1.11 ;
      RECT 2.35 0.95 2.51 1.24 ;
      RECT 2.35 1.08 2.51 1.28 ;
      RECT 2.35 1.12 2.51 1.45 ;
      RECT 2.35 1.29 2.51 1.62 ;
      RECT 2.35 1.46 2.51 1.79 ;
      RECT 2.35 1.63 2.51 1.96 ;
      RECT 2.35 1.8 2.51 2.13 ;
      RECT 2.81 1.97 3.07 2.13 ;
      RECT 2.86 1.97 3.275 2.13 ;
      RECT 3.115 1.97 3.44 2.13 ;
      RECT 3.28 1.97 3.53 2.13 ;
      RECT 3.305 0.925 3.595 1.135 ;
      RECT 3.305 1.945 3.595 2.155 ;
      RECT 3.305 2.945 3.595 3.305 ;
      RECT 3.37 0.6 3.53 0.86 ;
      RECT 3.37 0.78 3.53 1.11 ;
      RECT 3.37 2.92 3.53 3.18 ;
    LAYER Metal2 ;
      RECT 0.245 0.93 0.535 1.13 ;
      RECT 0.245 1.95 0.535 2.15 ;
      RECT 0.245 2.95 0.535 3.15 ;
      RECT 0.29 0.93 0.49 1.64 ;
      RECT 0.29 1.44 0.49 2.15 ;
      RECT 0.29 1.95 0.49 2.66 ;
      RECT 0.29 2.46 0.49 3.15 ;
      RECT 1.265 1.95 1.555 2.15 ;
      RECT 1.265 2.95 1.555 3.15 ;
      RECT 1.31 1.95 1.51 2.66 ;
      RECT 1.31 2.46 1.51 3.15 ;
      RECT 2.285 1.95 2.575 2.15 ;
      RECT 2.285 2.95 2.575 3.15 ;
      RECT 2.33 1.95 2.53 2.66 ;
      RECT 2.33 2.46 2.53 3.15 ;
      RECT 3.305 0.93 3.595 1.13 ;
      RECT 3.305 1.95 3.595 2.15 ;
      RECT 3.305 2.95 3.595 3.15 ;
      RECT 3.35 0.93 3.55 1.64 ;
      RECT 3.35 1.44 3.55 2.15 ;
      RECT 3.35 1.95 3.55 2.66 ;
      RECT 3.35 2.46 3.55 3.15 ;
  END
END ddpl_buf_x1

END LIBRARY
