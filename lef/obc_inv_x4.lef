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
        RECT 2.495 1.215 2.785 1.425 ;
        RECT 2.29 1.24 2.495 1.4 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.2312 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.85 0.5 1.01 0.9 ;
        RECT 1.87 0.5 2.03 2.86 ;
        RECT 0.64 0.9 1.01 1.06 ;
        RECT 0.64 1.06 0.96 1.215 ;
        RECT 0.095 1.215 0.64 1.425 ;
        RECT 0.64 1.215 0.865 1.425 ;
        RECT 0.64 1.425 0.96 1.58 ;
        RECT 0.64 1.58 1.87 1.74 ;
        RECT 0.85 1.74 1.01 2.86 ;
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
      RECT 0.34 0.14 0.5 0.76 ;
      RECT 1.36 0.14 1.52 0.76 ;
      RECT 2.38 0.14 2.54 0.76 ;
      RECT 0.34 1.92 0.5 3.22 ;
      RECT 1.36 1.92 1.52 3.22 ;
      RECT 2.38 1.92 2.54 3.22 ;
  END
END obc_inv_x4

END LIBRARY
