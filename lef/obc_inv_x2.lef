VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO obc_inv_x2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN obc_inv_x2 0 0 ;
  SIZE 1.92 BY 3.36 ;
  SYMMETRY X Y ;
  SITE obcSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.4212 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.095 1.215 0.525 1.425 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.6156 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.88 0.5 1.04 2.86 ;
        RECT 1.04 1.035 1.055 1.605 ;
        RECT 1.055 1.215 1.825 1.425 ;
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
      RECT 1.39 0.14 1.55 0.76 ;
      RECT 0.37 1.92 0.53 3.22 ;
      RECT 1.39 1.92 1.55 3.22 ;
  END
END obc_inv_x2

END LIBRARY
