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
        RECT 4.415 1.215 4.705 1.425 ;
        RECT 4.225 1.24 4.415 1.4 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 2.4624 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.79 0.5 0.95 0.9 ;
        RECT 1.81 0.5 1.97 1.58 ;
        RECT 2.83 0.5 2.99 1.58 ;
        RECT 3.85 0.5 4.01 1.58 ;
        RECT 0.64 0.9 0.95 1.215 ;
        RECT 0.095 1.215 0.865 1.425 ;
        RECT 0.535 1.425 0.96 1.58 ;
        RECT 0.535 1.58 4.16 1.74 ;
        RECT 0.64 1.74 0.8 1.92 ;
        RECT 1.81 1.74 1.97 2.86 ;
        RECT 2.83 1.74 2.99 2.86 ;
        RECT 4 1.74 4.16 1.92 ;
        RECT 0.64 1.92 0.95 2.08 ;
        RECT 3.85 1.92 4.16 2.08 ;
        RECT 0.79 2.08 0.95 2.86 ;
        RECT 3.85 2.08 4.01 2.86 ;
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
      RECT 0.28 0.14 0.44 0.76 ;
      RECT 1.3 0.14 1.46 0.76 ;
      RECT 2.32 0.14 2.48 0.76 ;
      RECT 3.34 0.14 3.5 0.76 ;
      RECT 4.36 0.14 4.52 0.76 ;
      RECT 0.28 1.92 0.44 3.22 ;
      RECT 1.3 1.92 1.46 3.22 ;
      RECT 2.32 1.92 2.48 3.22 ;
      RECT 3.34 1.92 3.5 3.22 ;
      RECT 4.36 1.92 4.52 3.22 ;
  END
END obc_inv_x8

END LIBRARY
