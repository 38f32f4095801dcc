VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO obc_clkbuf_x4
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN obc_clkbuf_x4 0 0 ;
  SIZE 3.84 BY 3.36 ;
  SYMMETRY X Y ;
  SITE obcSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2717 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.095 1.215 0.525 1.425 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.1932 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.84 0.5 2 1.035 ;
        RECT 2.86 0.5 3.02 2.86 ;
        RECT 1.84 1.035 2.015 1.215 ;
        RECT 2.785 1.05 2.86 1.59 ;
        RECT 1.84 1.215 2.785 1.425 ;
        RECT 1.84 1.425 2.015 1.605 ;
        RECT 1.84 1.605 2 2.86 ;
    END
  END X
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
      RECT 0.31 0.14 0.47 0.76 ;
      RECT 1.33 0.14 1.49 0.76 ;
      RECT 2.35 0.14 2.51 0.76 ;
      RECT 3.37 0.14 3.53 0.76 ;
      RECT 0.82 0.5 0.98 1.58 ;
      RECT 1.33 1.14 1.66 1.4 ;
      RECT 1.33 1.4 1.49 1.74 ;
      RECT 0.82 1.58 1.33 1.74 ;
      RECT 0.82 1.74 0.98 2.86 ;
      RECT 2.35 1.92 2.51 3.22 ;
      RECT 3.37 1.92 3.53 3.22 ;
      RECT 0.31 2.26 0.47 3.22 ;
      RECT 1.33 2.26 1.49 3.22 ;
  END
END obc_clkbuf_x4

END LIBRARY
