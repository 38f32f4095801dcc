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
        RECT 0.095 1.555 0.385 1.765 ;
        RECT 0.385 1.58 0.57 1.74 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 2.3864 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.77 0.5 2.93 1.04 ;
        RECT 3.79 0.5 3.95 1.04 ;
        RECT 4.81 0.5 4.97 1.24 ;
        RECT 5.83 0.5 5.99 1.4 ;
        RECT 2.77 1.04 2.975 1.215 ;
        RECT 3.745 1.04 3.95 1.215 ;
        RECT 2.77 1.215 3.95 1.24 ;
        RECT 2.77 1.24 2.975 1.6 ;
        RECT 2.975 1.24 3.745 1.425 ;
        RECT 3.745 1.24 5.83 1.4 ;
        RECT 2.77 1.6 2.93 2.42 ;
        RECT 2.93 2.26 5.83 2.42 ;
        RECT 5.83 2.26 5.99 2.86 ;
        RECT 2.77 2.42 2.93 2.86 ;
        RECT 3.79 2.42 3.95 2.86 ;
        RECT 4.81 2.42 4.97 2.86 ;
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
      RECT 0.73 0.5 0.89 1.24 ;
      RECT 1.75 0.5 1.91 0.9 ;
      RECT 1.6 0.9 1.91 1.06 ;
      RECT 1.6 1.06 1.76 1.58 ;
      RECT 2.26 1.19 2.42 1.74 ;
      RECT 2.42 1.19 2.59 1.45 ;
      RECT 0.73 1.24 0.985 1.4 ;
      RECT 0.985 1.24 1.145 1.58 ;
      RECT 0.985 1.58 2.26 1.74 ;
      RECT 1.12 1.74 1.28 2.08 ;
      RECT 1.75 1.74 1.91 2.86 ;
      RECT 0.64 1.92 1.12 2.08 ;
      RECT 0.64 2.08 0.8 2.6 ;
      RECT 0.22 2.6 0.38 3.22 ;
      RECT 0.64 2.6 0.89 2.76 ;
      RECT 1.24 2.6 1.4 3.22 ;
      RECT 2.26 2.6 2.42 3.22 ;
      RECT 3.28 2.6 3.44 3.22 ;
      RECT 4.3 2.6 4.46 3.22 ;
      RECT 5.32 2.6 5.48 3.22 ;
      RECT 6.34 2.6 6.5 3.22 ;
      RECT 0.73 2.76 0.89 2.86 ;
  END
END obc_clkbuf_x8

END LIBRARY
