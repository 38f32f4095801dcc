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
        RECT 0.135 1.11 0.345 1.4 ;
        RECT 0.345 1.24 0.645 1.4 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2106 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.575 1.175 1.785 1.465 ;
        RECT 1.2 1.19 1.36 1.24 ;
        RECT 1.2 1.24 1.575 1.4 ;
        RECT 1.2 1.4 1.36 1.45 ;
    END
  END B
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.5756 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.84 0.82 1 1.58 ;
        RECT 0.095 1.58 1 1.74 ;
        RECT 0.095 1.74 0.865 1.79 ;
        RECT 0.33 1.79 0.49 2.84 ;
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
      RECT 0.33 0.14 0.49 0.76 ;
      RECT 1.35 0.14 1.51 0.76 ;
      RECT 1.35 1.92 1.51 3.22 ;
  END
END obc_nor2_x1

END LIBRARY
