VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO obc_nand2_x1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN obc_nand2_x1 0 0 ;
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
        RECT 1.53 1.53 1.76 1.895 ;
        RECT 1.535 1.895 1.825 2.105 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2106 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.095 1.215 0.865 1.425 ;
    END
  END B
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.5908 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.39 0.5 1.55 0.9 ;
        RECT 1.135 0.9 1.55 1.06 ;
        RECT 1.135 1.06 1.295 1.895 ;
        RECT 0.575 1.895 1.04 2.105 ;
        RECT 1.04 1.895 1.345 2.105 ;
        RECT 0.785 2.105 1.04 2.26 ;
        RECT 1.04 2.105 1.28 2.42 ;
        RECT 0.88 2.26 1.04 2.86 ;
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
      RECT 0.37 0.14 0.53 0.76 ;
      RECT 0.37 2.6 0.53 3.22 ;
      RECT 1.39 2.6 1.55 3.22 ;
  END
END obc_nand2_x1

END LIBRARY
