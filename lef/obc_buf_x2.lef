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
        RECT 0.64 1.19 0.865 1.45 ;
        RECT 0.53 1.215 0.64 1.425 ;
        RECT 0.865 1.215 0.91 1.425 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.6156 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.555 0.5 1.715 0.76 ;
        RECT 1.535 0.535 1.555 0.745 ;
        RECT 1.715 0.535 1.825 0.745 ;
        RECT 1.715 0.745 1.76 1.74 ;
        RECT 1.6 0.76 1.715 1.58 ;
        RECT 1.555 1.58 1.715 2.86 ;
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
      RECT 1.045 0.14 1.205 0.76 ;
      RECT 2.065 0.14 2.225 0.76 ;
      RECT 0.535 0.5 0.695 0.76 ;
      RECT 0.16 0.56 0.535 0.72 ;
      RECT 0.16 0.72 0.32 2.26 ;
      RECT 1.12 1.53 1.375 1.79 ;
      RECT 1.12 1.79 1.28 2.08 ;
      RECT 0.64 1.92 1.12 2.08 ;
      RECT 2.065 1.92 2.225 3.22 ;
      RECT 0.64 2.08 0.8 2.42 ;
      RECT 0.16 2.26 0.64 2.42 ;
      RECT 1.045 2.26 1.205 3.22 ;
      RECT 0.535 2.42 0.695 2.86 ;
  END
END obc_buf_x2

END LIBRARY
