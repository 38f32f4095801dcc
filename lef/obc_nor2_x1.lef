VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO obc_nor2_x1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN obc_nor2_x1 0 0 ;
  SIZE 1.92 BY 3.36 ;
  SYMMETRY X Y ;
  SITE obcSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2106 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.535 1.215 1.825 1.425 ;
        RECT 1.35 1.24 1.535 1.4 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2106 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.095 1.555 0.385 1.765 ;
        RECT 0.385 1.58 0.57 1.74 ;
    END
  END B
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.5756 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.685 0.5 0.845 1.24 ;
        RECT 0.575 0.535 0.685 0.745 ;
        RECT 0.845 0.535 0.865 0.745 ;
        RECT 0.685 1.24 1.1 1.4 ;
        RECT 0.94 1.4 1.1 1.92 ;
        RECT 0.94 1.92 1.28 2.08 ;
        RECT 1.12 2.08 1.28 2.26 ;
        RECT 1.12 2.26 1.355 2.42 ;
        RECT 1.195 2.42 1.355 2.86 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.22 1.92 3.5 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.14 1.92 0.14 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.175 0.14 0.335 0.76 ;
      RECT 1.195 0.14 1.355 0.76 ;
      RECT 0.175 2.6 0.335 3.22 ;
  END
END obc_nor2_x1

END LIBRARY
