VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO ddpl_buf_x2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ddpl_buf_x2 0 0 ;
  SIZE 3.84 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.0910 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.335 1.55 0.625 1.87 ;
        RECT 0.335 1.55 0.625 1.87 ;
        RECT 0.35 1.46 0.61 1.62 ;
        RECT 0.4 1.46 0.56 1.79 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.0910 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.215 1.55 3.505 1.87 ;
        RECT 3.215 1.55 3.505 1.87 ;
        RECT 3.23 1.46 3.49 1.62 ;
        RECT 3.28 1.46 3.44 1.79 ;
    END
  END A_N
  PIN CK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1820 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.515 2.06 0.775 2.22 ;
        RECT 0.565 2.06 0.98 2.22 ;
        RECT 0.815 1.98 1.105 2.3 ;
        RECT 0.815 1.98 1.105 2.3 ;
        RECT 0.82 2.06 1.04 2.22 ;
        RECT 0.88 2.06 1.235 2.22 ;
        RECT 1.075 2.06 1.49 2.22 ;
        RECT 1.33 2.06 1.52 2.22 ;
        RECT 1.36 2.06 1.745 2.22 ;
        RECT 1.585 2.06 2 2.22 ;
        RECT 1.64 1.96 1.84 2.06 ;
        RECT 1.79 1.8 2.05 1.96 ;
        RECT 1.84 1.8 2 2.13 ;
        RECT 1.84 1.97 2 2.22 ;
        RECT 1.84 2.06 2.255 2.22 ;
        RECT 2 1.96 2.2 2.06 ;
        RECT 2.095 2.06 2.48 2.22 ;
        RECT 2.32 2.06 2.51 2.22 ;
        RECT 2.35 2.06 2.765 2.22 ;
        RECT 2.605 2.06 2.96 2.22 ;
        RECT 2.735 1.98 3.025 2.3 ;
        RECT 2.8 2.06 3.02 2.22 ;
        RECT 2.86 2.06 3.275 2.22 ;
        RECT 3.065 2.06 3.325 2.22 ;
    END
  END CK
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.4940 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.265 2.86 1.33 2.965 ;
        RECT 1.265 2.965 1.555 3.175 ;
        RECT 1.295 2.54 1.585 2.86 ;
        RECT 1.295 2.54 1.585 2.86 ;
        RECT 1.33 2.57 1.49 2.83 ;
        RECT 1.33 2.695 1.49 2.98 ;
        RECT 1.33 2.82 1.49 3.15 ;
        RECT 1.49 2.86 1.585 2.965 ;
    END
  END Y
  PIN Y_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.4940 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.255 2.54 2.545 2.86 ;
        RECT 2.255 2.54 2.545 2.86 ;
        RECT 2.255 2.86 2.35 2.965 ;
        RECT 2.285 2.965 2.575 3.175 ;
        RECT 2.35 2.57 2.51 2.83 ;
        RECT 2.35 2.695 2.51 2.98 ;
        RECT 2.35 2.82 2.51 3.15 ;
        RECT 2.51 2.86 2.575 2.965 ;
    END
  END Y_N
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 3.84 4 ;
        RECT 0.82 2.995 0.98 3.255 ;
        RECT 0.82 3.16 0.98 3.56 ;
        RECT 0.82 3.4 0.98 3.86 ;
        RECT 1.84 2.97 2 3.23 ;
        RECT 1.84 3.045 2 3.32 ;
        RECT 1.84 3.16 2 3.56 ;
        RECT 1.84 3.4 2 3.86 ;
        RECT 2.86 2.995 3.02 3.255 ;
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
        RECT 0.82 0.5 0.98 0.76 ;
        RECT 1.84 -0.08 2 0.38 ;
        RECT 1.84 0.22 2 0.6 ;
        RECT 1.84 0.5 2 0.76 ;
        RECT 2.86 -0.08 3.02 0.38 ;
        RECT 2.86 0.22 3.02 0.6 ;
        RECT 2.86 0.5 3.02 0.76 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.245 0.9 0.535 1.11 ;
      RECT 0.245 2.965 0.535 3.175 ;
      RECT 0.31 0.875 0.47 1.135 ;
      RECT 0.31 0.95 0.56 1.11 ;
      RECT 0.31 2.645 0.47 2.905 ;
      RECT 0.31 2.82 0.47 3.15 ;
      RECT 0.4 0.95 0.725 1.11 ;
      RECT 0.565 0.95 0.98 1.11 ;
      RECT 0.82 0.95 0.98 1.24 ;
      RECT 0.82 1.08 1.04 1.24 ;
      RECT 0.88 1.08 1.04 1.28 ;
      RECT 0.88 1.12 1.04 1.42 ;
      RECT 0.88 1.26 1.04 1.44 ;
      RECT 0.88 1.28 1.04 1.45 ;
      RECT 0.88 1.29 1.235 1.45 ;
      RECT 1.025 1.63 1.285 1.79 ;
      RECT 1.075 1.29 1.235 1.62 ;
      RECT 1.075 1.46 1.235 1.79 ;
      RECT 1.265 0.9 1.555 1.11 ;
      RECT 1.33 0.7 1.49 0.96 ;
      RECT 1.33 0.78 1.49 1.085 ;
      RECT 2.285 0.9 2.575 1.11 ;
      RECT 2.35 0.7 2.51 0.96 ;
      RECT 2.35 0.78 2.51 1.085 ;
      RECT 2.555 1.63 2.815 1.79 ;
      RECT 2.605 1.29 2.765 1.62 ;
      RECT 2.605 1.29 2.96 1.45 ;
      RECT 2.605 1.46 2.765 1.79 ;
      RECT 2.8 1.08 2.96 1.28 ;
      RECT 2.8 1.08 3.02 1.24 ;
      RECT 2.8 1.12 2.96 1.42 ;
      RECT 2.8 1.26 2.96 1.44 ;
      RECT 2.8 1.28 2.96 1.45 ;
      RECT 2.86 0.95 3.02 1.24 ;
      RECT 2.86 0.95 3.275 1.11 ;
      RECT 3.115 0.95 3.44 1.11 ;
      RECT 3.28 0.95 3.53 1.11 ;
      RECT 3.305 0.9 3.595 1.11 ;
      RECT 3.305 2.965 3.595 3.175 ;
      RECT 3.37 0.875 3.53 1.135 ;
      RECT 3.37 2.645 3.53 2.905 ;
      RECT 3.37 2.82 3.53 3.15 ;
    LAYER Metal2 ;
      RECT 0.245 0.905 0.535 1.105 ;
      RECT 0.245 2.97 0.535 3.17 ;
      RECT 0.29 0.905 0.49 1.64 ;
      RECT 0.29 1.44 0.49 2.15 ;
      RECT 0.29 1.95 0.49 2.66 ;
      RECT 0.29 2.46 0.49 3.17 ;
      RECT 1.265 0.905 1.555 1.105 ;
      RECT 1.265 2.97 1.555 3.17 ;
      RECT 1.31 0.905 1.51 1.64 ;
      RECT 1.31 1.44 1.51 2.15 ;
      RECT 1.31 1.95 1.51 2.66 ;
      RECT 1.31 2.46 1.51 3.17 ;
      RECT 2.285 0.905 2.575 1.105 ;
      RECT 2.285 2.97 2.575 3.17 ;
      RECT 2.33 0.905 2.53 1.64 ;
      RECT 2.33 1.44 2.53 2.15 ;
      RECT 2.33 1.95 2.53 2.66 ;
      RECT 2.33 2.46 2.53 3.17 ;
      RECT 3.305 0.905 3.595 1.105 ;
      RECT 3.305 2.97 3.595 3.17 ;
      RECT 3.35 0.905 3.55 1.64 ;
      RECT 3.35 1.44 3.55 2.15 ;
      RECT 3.35 1.95 3.55 2.66 ;
      RECT 3.35 2.46 3.55 3.17 ;
  END
END ddpl_buf_x2

END LIBRARY
