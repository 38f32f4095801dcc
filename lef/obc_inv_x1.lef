VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO obc_inv_x1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN obc_inv_x1 0 0 ;
  SIZE 1.44 BY 3.36 ;
  SYMMETRY X Y ;
  SITE obcSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2106 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.095 1.215 0.385 1.425 ;
        RECT 0.16 1.425 0.425 1.74 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.5508 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.685 0.5 0.845 0.535 ;
        RECT 0.575 0.535 1.345 0.745 ;
        RECT 0.64 0.745 0.845 0.76 ;
        RECT 0.64 0.76 0.8 1.92 ;
        RECT 0.64 1.92 0.845 2.08 ;
        RECT 0.685 2.08 0.845 2.86 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.22 1.44 3.5 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.14 1.44 0.14 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.175 0.14 0.335 0.76 ;
      RECT 0.175 1.92 0.335 3.22 ;
  END
END obc_inv_x1

END LIBRARY
