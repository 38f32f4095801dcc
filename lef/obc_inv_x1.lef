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
        RECT 0.135 1.175 0.825 1.465 ;
        RECT 0.825 1.19 0.915 1.45 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.5508 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.095 0.82 1.255 2.84 ;
        RECT 1.255 1.175 1.305 1.465 ;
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
      RECT 0.585 0.14 0.745 0.76 ;
      RECT 0.585 1.92 0.745 3.22 ;
  END
END obc_inv_x1

END LIBRARY
