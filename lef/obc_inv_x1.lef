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
    PORT
      LAYER Metal1 ;
        RECT 0.135 1.175 0.345 1.24 ;
        RECT 0.555 1.19 0.715 1.45 ;
        RECT 0.135 1.24 0.555 1.4 ;
        RECT 0.135 1.4 0.345 1.465 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.895 0.82 1.055 2.84 ;
        RECT 1.055 1.215 1.345 1.425 ;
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
      RECT 0.385 0.14 0.545 0.76 ;
      RECT 0.385 1.92 0.545 3.22 ;
  END
END obc_inv_x1

END LIBRARY
