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
        RECT 1.535 1.215 1.825 1.425 ;
        RECT 1.495 1.425 1.76 1.74 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2106 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.64 1.19 0.81 1.45 ;
        RECT 0.095 1.215 0.64 1.425 ;
        RECT 0.81 1.215 0.865 1.425 ;
    END
  END B
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.5908 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.585 0.5 1.745 0.76 ;
        RECT 1.12 0.56 1.585 0.72 ;
        RECT 1.12 0.72 1.28 1.895 ;
        RECT 1.055 1.895 1.345 2.105 ;
        RECT 1.075 2.105 1.235 2.86 ;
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
      RECT 0.565 0.14 0.725 0.76 ;
      RECT 0.565 1.92 0.725 3.22 ;
      RECT 1.585 1.92 1.745 3.22 ;
  END
END obc_nand2_x1

END LIBRARY
