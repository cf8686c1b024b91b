VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO ddpl_buf_x2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ddpl_buf_x2 0 0 ;
  SIZE 4.8 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.0910 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.775 1.38 2.065 1.7 ;
        RECT 1.775 1.38 2.065 1.7 ;
        RECT 1.84 1.46 2 1.79 ;
        RECT 1.84 1.63 2.225 1.79 ;
        RECT 2.015 1.63 2.275 1.79 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.0910 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.525 1.63 2.785 1.79 ;
        RECT 2.575 1.63 2.96 1.79 ;
        RECT 2.735 1.38 3.025 1.7 ;
        RECT 2.735 1.38 3.025 1.7 ;
        RECT 2.8 1.46 2.96 1.79 ;
    END
  END A_N
  PIN CK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1820 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.76 2.24 2.02 2.4 ;
        RECT 1.775 2.06 2.065 2.38 ;
        RECT 1.775 2.06 2.065 2.38 ;
        RECT 1.81 2.24 2 2.4 ;
        RECT 1.84 2.14 2 2.4 ;
    END
  END CK
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.4940 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.4 0.95 0.56 1.24 ;
        RECT 0.4 0.95 0.695 1.11 ;
        RECT 0.4 1.08 0.56 1.28 ;
        RECT 0.4 1.12 0.56 1.44 ;
        RECT 0.4 1.28 0.56 1.45 ;
        RECT 0.4 1.29 0.56 1.62 ;
        RECT 0.4 1.46 0.56 1.79 ;
        RECT 0.4 1.63 0.56 1.96 ;
        RECT 0.4 1.8 0.56 2.13 ;
        RECT 0.4 1.97 0.56 2.3 ;
        RECT 0.4 2.14 0.56 2.4 ;
        RECT 0.4 2.24 0.56 2.47 ;
        RECT 0.4 2.31 0.56 2.5 ;
        RECT 0.4 2.34 0.56 2.64 ;
        RECT 0.4 2.48 0.695 2.64 ;
        RECT 0.535 0.925 0.695 1.11 ;
        RECT 0.535 0.925 0.95 1.085 ;
        RECT 0.535 2.48 0.695 2.78 ;
        RECT 0.535 2.62 0.95 2.78 ;
        RECT 0.695 2.48 0.79 2.62 ;
        RECT 0.695 2.48 0.815 2.62 ;
        RECT 0.79 0.7 0.95 0.96 ;
        RECT 0.79 0.78 0.95 1.085 ;
        RECT 0.79 2.57 0.95 2.83 ;
        RECT 0.79 2.62 1.04 2.78 ;
        RECT 0.815 2.54 1.105 2.86 ;
        RECT 0.815 2.54 1.105 2.86 ;
    END
  END Y
  PIN Y_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.4940 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.695 2.54 3.985 2.86 ;
        RECT 3.695 2.54 3.985 2.86 ;
        RECT 3.76 2.62 4.01 2.78 ;
        RECT 3.85 0.7 4.01 0.96 ;
        RECT 3.85 0.78 4.01 1.085 ;
        RECT 3.85 0.925 4.265 1.085 ;
        RECT 3.85 2.57 4.01 2.83 ;
        RECT 3.85 2.62 4.265 2.78 ;
        RECT 3.985 2.48 4.105 2.62 ;
        RECT 4.01 2.48 4.105 2.62 ;
        RECT 4.105 0.925 4.265 1.11 ;
        RECT 4.105 0.95 4.4 1.11 ;
        RECT 4.105 2.48 4.265 2.78 ;
        RECT 4.105 2.48 4.4 2.64 ;
        RECT 4.24 0.95 4.4 1.24 ;
        RECT 4.24 1.08 4.4 1.28 ;
        RECT 4.24 1.12 4.4 1.44 ;
        RECT 4.24 1.28 4.4 1.45 ;
        RECT 4.24 1.29 4.4 1.62 ;
        RECT 4.24 1.46 4.4 1.79 ;
        RECT 4.24 1.63 4.4 1.96 ;
        RECT 4.24 1.8 4.4 2.13 ;
        RECT 4.24 1.97 4.4 2.3 ;
        RECT 4.24 2.14 4.4 2.4 ;
        RECT 4.24 2.24 4.4 2.47 ;
        RECT 4.24 2.31 4.4 2.5 ;
        RECT 4.24 2.34 4.4 2.64 ;
    END
  END Y_N
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 4.8 4 ;
        RECT 0.28 2.97 0.44 3.23 ;
        RECT 0.28 3.045 0.44 3.32 ;
        RECT 0.28 3.16 0.44 3.56 ;
        RECT 0.28 3.4 0.44 3.86 ;
        RECT 1.3 2.97 1.46 3.23 ;
        RECT 1.3 3.045 1.46 3.32 ;
        RECT 1.3 3.16 1.46 3.56 ;
        RECT 1.3 3.4 1.46 3.86 ;
        RECT 2.32 2.06 2.48 2.995 ;
        RECT 2.32 2.995 2.48 3.255 ;
        RECT 2.32 3.16 2.48 3.56 ;
        RECT 2.32 3.4 2.48 3.86 ;
        RECT 3.34 2.97 3.5 3.23 ;
        RECT 3.34 3.045 3.5 3.32 ;
        RECT 3.34 3.16 3.5 3.56 ;
        RECT 3.34 3.4 3.5 3.86 ;
        RECT 4.36 2.97 4.52 3.23 ;
        RECT 4.36 3.045 4.52 3.32 ;
        RECT 4.36 3.16 4.52 3.56 ;
        RECT 4.36 3.4 4.52 3.86 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 4.8 0.22 ;
        RECT 0.28 -0.08 0.44 0.38 ;
        RECT 0.28 0.22 0.44 0.6 ;
        RECT 0.28 0.5 0.44 0.76 ;
        RECT 1.3 -0.08 1.46 0.38 ;
        RECT 1.3 0.22 1.46 0.6 ;
        RECT 1.3 0.5 1.46 0.76 ;
        RECT 2.32 -0.08 2.48 0.38 ;
        RECT 2.32 0.22 2.48 0.6 ;
        RECT 2.32 0.44 2.48 0.71 ;
        RECT 2.32 0.525 2.48 0.785 ;
        RECT 2.32 0.785 2.48 1.44 ;
        RECT 3.34 -0.08 3.5 0.38 ;
        RECT 3.34 0.22 3.5 0.6 ;
        RECT 3.34 0.5 3.5 0.76 ;
        RECT 4.36 -0.08 4.52 0.38 ;
        RECT 4.36 0.22 4.52 0.6 ;
        RECT 4.36 0.5 4.52 0.76 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.25 1.46 1.51 1.62 ;
      RECT 1.25 2.14 1.51 2.3 ;
      RECT 1.3 1.08 1.46 1.28 ;
      RECT 1.3 1.08 1.52 1.24 ;
      RECT 1.3 1.12 1.46 1.44 ;
      RECT 1.3 1.28 1.46 1.45 ;
      RECT 1.3 1.29 1.46 1.62 ;
      RECT 1.3 1.46 1.46 1.79 ;
      RECT 1.3 1.63 1.46 1.96 ;
      RECT 1.3 1.8 1.46 2.13 ;
      RECT 1.3 1.97 1.46 2.3 ;
      RECT 1.3 2.14 1.46 2.4 ;
      RECT 1.3 2.24 1.46 2.47 ;
      RECT 1.3 2.31 1.46 2.5 ;
      RECT 1.3 2.34 1.52 2.5 ;
      RECT 1.36 0.95 1.52 1.24 ;
      RECT 1.36 0.95 1.97 1.11 ;
      RECT 1.36 2.34 1.52 2.64 ;
      RECT 1.36 2.48 1.52 2.78 ;
      RECT 1.36 2.62 1.97 2.78 ;
      RECT 1.46 2.3 1.52 2.34 ;
      RECT 1.81 0.875 1.97 1.135 ;
      RECT 1.81 2.645 1.97 2.905 ;
      RECT 2.735 2.06 3.025 2.38 ;
      RECT 2.78 2.24 3.04 2.4 ;
      RECT 2.8 2.14 2.96 2.4 ;
      RECT 2.83 0.875 2.99 1.135 ;
      RECT 2.83 0.95 3.44 1.11 ;
      RECT 2.83 2.62 3.44 2.78 ;
      RECT 2.83 2.645 2.99 2.905 ;
      RECT 3.28 0.95 3.44 1.24 ;
      RECT 3.28 1.08 3.5 1.24 ;
      RECT 3.28 2.3 3.34 2.34 ;
      RECT 3.28 2.34 3.44 2.64 ;
      RECT 3.28 2.34 3.5 2.5 ;
      RECT 3.28 2.48 3.44 2.78 ;
      RECT 3.29 1.46 3.55 1.62 ;
      RECT 3.29 2.14 3.55 2.3 ;
      RECT 3.34 1.08 3.5 1.28 ;
      RECT 3.34 1.12 3.5 1.44 ;
      RECT 3.34 1.28 3.5 1.45 ;
      RECT 3.34 1.29 3.5 1.62 ;
      RECT 3.34 1.46 3.5 1.79 ;
      RECT 3.34 1.63 3.5 1.96 ;
      RECT 3.34 1.8 3.5 2.13 ;
      RECT 3.34 1.97 3.5 2.3 ;
      RECT 3.34 2.14 3.5 2.4 ;
      RECT 3.34 2.24 3.5 2.47 ;
      RECT 3.34 2.31 3.5 2.5 ;
  END
END ddpl_buf_x2

END LIBRARY
