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
        RECT 1.095 1.175 1.785 1.465 ;
        RECT 1.06 1.19 1.095 1.45 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.6156 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.72 0.82 0.88 2.84 ;
        RECT 0.135 1.175 0.72 1.465 ;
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
      RECT 1.23 0.14 1.39 0.76 ;
      RECT 0.21 1.92 0.37 3.22 ;
      RECT 1.23 1.92 1.39 3.22 ;
  END
END obc_inv_x2

END LIBRARY
