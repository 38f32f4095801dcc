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
        RECT 0.385 1.19 0.545 1.45 ;
        RECT 0.095 1.215 0.385 1.425 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 2.3864 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.77 0.77 2.93 1.24 ;
        RECT 3.79 0.77 3.95 1.24 ;
        RECT 4.81 0.77 4.97 1.175 ;
        RECT 5.83 0.77 5.99 2.84 ;
        RECT 4.455 1.175 5.145 1.24 ;
        RECT 2.77 1.24 5.83 1.4 ;
        RECT 2.77 1.4 2.93 2.84 ;
        RECT 3.79 1.4 3.95 2.84 ;
        RECT 4.455 1.4 5.145 1.465 ;
        RECT 4.81 1.465 4.97 2.84 ;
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
      RECT 0.73 0.555 0.89 1.58 ;
      RECT 1.75 0.555 1.91 1.58 ;
      RECT 2.43 1.53 2.59 1.79 ;
      RECT 0.73 1.58 2.43 1.74 ;
      RECT 0.73 1.74 0.89 2.81 ;
      RECT 1.75 1.74 1.91 2.81 ;
      RECT 3.28 1.92 3.44 3.22 ;
      RECT 4.3 1.92 4.46 3.22 ;
      RECT 5.32 1.92 5.48 3.22 ;
      RECT 6.34 1.92 6.5 3.22 ;
      RECT 0.22 2.26 0.38 3.22 ;
      RECT 1.24 2.26 1.4 3.22 ;
      RECT 2.26 2.26 2.42 3.22 ;
  END
END obc_clkbuf_x8

END LIBRARY
