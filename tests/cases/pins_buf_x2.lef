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
        RECT 0.6 1.53 0.76 1.79 ;
        RECT 0.76 1.58 0.825 1.79 ;
        RECT 0.615 1.79 0.825 1.99 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.6156 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.255 0.82 1.415 2.84 ;
        RECT 1.095 1.58 1.255 1.95 ;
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
      RECT 0.745 0.14 0.905 0.76 ;
      RECT 1.765 0.14 1.925 0.76 ;
      RECT 0.235 0.62 0.395 1.175 ;
      RECT 0.21 1.175 0.42 1.465 ;
      RECT 1.595 1.175 1.915 1.465 ;
      RECT 0.235 1.465 0.395 2.86 ;
      RECT 1.765 1.92 1.925 3.22 ;
      RECT 0.745 2.26 0.905 3.22 ;
    LAYER Metal2 ;
      RECT 0.17 1.22 1.9 1.42 ;
  END
END obc_buf_x2

END LIBRARY
