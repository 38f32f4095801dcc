VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO obc_inv_x4
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN obc_inv_x4 0 0 ;
  SIZE 2.88 BY 3.36 ;
  SYMMETRY X Y ;
  SITE obcSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.8424 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.055 1.175 2.745 1.465 ;
        RECT 2.05 1.19 2.055 1.45 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.2312 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.69 0.82 0.85 1.24 ;
        RECT 1.71 0.82 1.87 2.84 ;
        RECT 1.095 1.175 1.71 1.465 ;
        RECT 0.69 1.24 1.095 1.4 ;
        RECT 0.69 1.4 0.85 2.84 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.22 2.88 3.5 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.14 2.88 0.14 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.18 0.14 0.34 0.76 ;
      RECT 1.2 0.14 1.36 0.76 ;
      RECT 2.22 0.14 2.38 0.76 ;
      RECT 0.18 1.92 0.34 3.22 ;
      RECT 1.2 1.92 1.36 3.22 ;
      RECT 2.22 1.92 2.38 3.22 ;
  END
END obc_inv_x4

END LIBRARY
