VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO obc_xor2_x1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN obc_xor2_x1 0 0 ;
  SIZE 3.84 BY 3.36 ;
  SYMMETRY X Y ;
  SITE obcSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.338 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.495 1.215 2.785 1.425 ;
        RECT 2.4 1.425 2.995 1.74 ;
        RECT 2.995 1.53 3.325 1.79 ;
        RECT 1.16 1.58 2.4 1.74 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.338 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.535 0.875 1.825 1.085 ;
        RECT 1.6 1.085 1.92 1.24 ;
        RECT 1.6 1.24 1.93 1.4 ;
    END
  END B
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.5756 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.955 0.5 1.115 1.4 ;
        RECT 0.16 1.24 0.955 1.4 ;
        RECT 0.16 1.4 0.32 2.575 ;
        RECT 0.095 2.575 0.385 2.785 ;
        RECT 0.385 2.6 0.605 2.86 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.22 3.84 3.5 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.14 3.84 0.14 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.445 0.14 0.605 0.76 ;
      RECT 1.975 0.14 2.135 0.76 ;
      RECT 2.485 0.14 2.645 0.76 ;
      RECT 3.505 0.14 3.665 0.76 ;
      RECT 2.995 0.5 3.155 0.875 ;
      RECT 2.975 0.875 3.265 1.085 ;
      RECT 0.65 1.58 0.91 1.74 ;
      RECT 0.7 1.74 0.86 2.08 ;
      RECT 0.86 1.92 2.485 2.08 ;
      RECT 2.485 1.92 2.645 2.6 ;
      RECT 2.975 2.235 3.265 2.445 ;
      RECT 1.12 2.26 1.975 2.42 ;
      RECT 1.975 2.26 2.135 2.86 ;
      RECT 1.12 2.42 1.28 2.6 ;
      RECT 2.88 2.445 3.2 2.6 ;
      RECT 0.955 2.6 1.28 2.76 ;
      RECT 1.465 2.6 1.625 3.22 ;
      RECT 2.485 2.6 2.645 2.86 ;
      RECT 2.645 2.6 3.2 2.76 ;
      RECT 3.505 2.6 3.665 3.22 ;
      RECT 0.955 2.76 1.115 2.86 ;
    LAYER Metal2 ;
      RECT 3.02 0.835 3.22 2.485 ;
  END
END obc_xor2_x1

END LIBRARY
