VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO obc_clkbuf_x8
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN obc_clkbuf_x8 0 0 ;
  SIZE 6.72 BY 3.36 ;
  SYMMETRY X Y ;
  SITE obcSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.5434 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.095 1.215 0.385 1.425 ;
        RECT 0.22 1.425 0.42 1.79 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 2.3864 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.77 0.5 2.93 1.04 ;
        RECT 3.79 0.5 3.95 1.58 ;
        RECT 4.81 0.5 4.97 1.58 ;
        RECT 5.83 0.5 5.99 2.86 ;
        RECT 2.77 1.04 2.975 1.215 ;
        RECT 3.745 1.04 3.79 1.58 ;
        RECT 2.77 1.215 3.745 1.425 ;
        RECT 2.77 1.425 3.185 1.74 ;
        RECT 3.745 1.58 5.83 1.6 ;
        RECT 3.79 1.6 5.83 1.74 ;
        RECT 2.77 1.74 2.93 2.86 ;
        RECT 3.79 1.74 3.95 2.86 ;
        RECT 4.81 1.74 4.97 2.86 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.22 6.72 3.5 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.14 6.72 0.14 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.22 0.14 0.38 0.76 ;
      RECT 1.24 0.14 1.4 0.76 ;
      RECT 2.26 0.14 2.42 0.76 ;
      RECT 3.28 0.14 3.44 0.76 ;
      RECT 4.3 0.14 4.46 0.76 ;
      RECT 5.32 0.14 5.48 0.76 ;
      RECT 6.34 0.14 6.5 0.76 ;
      RECT 0.73 0.5 0.89 0.76 ;
      RECT 1.75 0.5 1.91 0.9 ;
      RECT 0.64 0.56 0.73 1.58 ;
      RECT 0.73 0.76 0.8 1.58 ;
      RECT 1.6 0.9 1.91 1.06 ;
      RECT 1.6 1.06 1.76 1.58 ;
      RECT 2.26 1.19 2.42 1.74 ;
      RECT 2.42 1.19 2.59 1.45 ;
      RECT 0.64 1.58 2.26 1.74 ;
      RECT 0.64 1.74 0.8 2.26 ;
      RECT 1.75 1.74 1.91 2.86 ;
      RECT 3.28 1.92 3.44 3.22 ;
      RECT 4.3 1.92 4.46 3.22 ;
      RECT 5.32 1.92 5.48 3.22 ;
      RECT 6.34 1.92 6.5 3.22 ;
      RECT 0.22 2.26 0.38 3.22 ;
      RECT 0.64 2.26 0.89 2.42 ;
      RECT 1.24 2.26 1.4 3.22 ;
      RECT 2.26 2.26 2.42 3.22 ;
      RECT 0.73 2.42 0.89 2.86 ;
  END
END obc_clkbuf_x8

END LIBRARY
