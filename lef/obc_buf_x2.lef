VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO obc_buf_x2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN obc_buf_x2 0 0 ;
  SIZE 2.4 BY 3.36 ;
  SYMMETRY X Y ;
  SITE obcSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1378 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.525 1.87 0.8 2.13 ;
        RECT 0.8 1.895 0.89 2.105 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.6156 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.375 0.5 1.535 1.74 ;
        RECT 1.535 1.555 2.305 1.765 ;
        RECT 1.6 1.765 1.76 2.26 ;
        RECT 1.375 2.26 1.76 2.42 ;
        RECT 1.375 2.42 1.535 2.86 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.22 2.4 3.5 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.14 2.4 0.14 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.865 0.14 1.025 0.76 ;
      RECT 1.885 0.14 2.045 0.76 ;
      RECT 0.355 0.5 0.515 1.24 ;
      RECT 0.865 1.19 1.195 1.45 ;
      RECT 0.16 1.24 0.865 1.4 ;
      RECT 0.16 1.4 0.32 2.6 ;
      RECT 0.16 2.6 0.355 2.76 ;
      RECT 0.355 2.6 0.515 2.86 ;
      RECT 0.865 2.6 1.025 3.22 ;
      RECT 1.885 2.6 2.045 3.22 ;
  END
END obc_buf_x2

END LIBRARY
