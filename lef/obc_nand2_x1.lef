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
        RECT 1.57 1.53 1.73 1.79 ;
        RECT 1.73 1.58 1.785 1.79 ;
        RECT 1.575 1.79 1.785 1.99 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2106 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.135 1.11 0.825 1.4 ;
    END
  END B
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.8908 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.23 0.82 1.39 2.84 ;
        RECT 1.095 1.515 1.23 1.805 ;
        RECT 0.21 1.58 1.095 1.74 ;
        RECT 0.21 1.74 0.37 2.84 ;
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
      RECT 0.21 0.14 0.37 0.76 ;
      RECT 0.72 1.92 0.88 3.22 ;
  END
END obc_nand2_x1

END LIBRARY
