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
        RECT 0.815 1.19 1.24 1.45 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.0650 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.6 1.19 3.025 1.45 ;
    END
  END A_N
  PIN CK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1300 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.775 2.12 2.065 2.44 ;
    END
  END CK
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.4420 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.375 0.6 0.585 3.2 ;
    END
  END Y
  PIN Y_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.4420 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.255 0.6 3.465 3.2 ;
    END
  END Y_N
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 3.84 4 ;
        RECT 0.91 2.92 1.07 3.78 ;
        RECT 2.77 2.92 2.93 3.78 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 3.84 0.22 ;
        RECT 0.91 0 1.07 0.86 ;
        RECT 2.77 0 2.93 0.86 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.765 1.72 1.63 1.88 ;
      RECT 1.42 0.6 1.58 3.18 ;
      RECT 2.21 1.72 3.075 1.88 ;
      RECT 2.26 0.6 2.42 3.18 ;
  END
END ddpl_buf_x1

END LIBRARY
