VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO obc_inv_x8
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN obc_inv_x8 0 0 ;
  SIZE 4.8 BY 3.36 ;
  SYMMETRY X Y ;
  SITE obcSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 1.6848 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.095 1.555 0.865 1.765 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 2.4624 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.895 0.5 0.96 1.06 ;
        RECT 0.96 0.5 1.055 1.215 ;
        RECT 1.915 0.5 2.075 1.055 ;
        RECT 2.935 0.5 3.095 1.24 ;
        RECT 3.955 0.5 4.115 1.4 ;
        RECT 1.055 0.9 1.28 1.215 ;
        RECT 1.825 1.055 2.075 1.215 ;
        RECT 1.055 1.215 2.075 1.24 ;
        RECT 1.055 1.24 1.28 1.425 ;
        RECT 1.28 1.24 2.075 1.74 ;
        RECT 2.075 1.24 3.955 1.4 ;
        RECT 1.12 1.425 1.28 2.26 ;
        RECT 0.895 2.26 3.955 2.42 ;
        RECT 3.955 2.26 4.115 2.86 ;
        RECT 0.895 2.42 1.055 2.86 ;
        RECT 1.915 2.42 2.075 2.86 ;
        RECT 2.935 2.42 3.095 2.86 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.22 4.8 3.5 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.14 4.8 0.14 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.385 0.14 0.545 0.76 ;
      RECT 1.405 0.14 1.565 0.76 ;
      RECT 2.425 0.14 2.585 0.76 ;
      RECT 3.445 0.14 3.605 0.76 ;
      RECT 4.465 0.14 4.625 0.76 ;
      RECT 0.385 2.6 0.545 3.22 ;
      RECT 1.405 2.6 1.565 3.22 ;
      RECT 2.425 2.6 2.585 3.22 ;
      RECT 3.445 2.6 3.605 3.22 ;
      RECT 4.465 2.6 4.625 3.22 ;
  END
END obc_inv_x8

END LIBRARY
