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
        RECT 0.135 1.175 0.345 1.465 ;
        RECT 0.345 1.24 0.64 1.4 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.1932 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.84 0.77 2 1.24 ;
        RECT 2.86 0.77 3.02 2.84 ;
        RECT 2.535 1.175 2.86 1.465 ;
        RECT 3.02 1.175 3.225 1.465 ;
        RECT 1.84 1.24 2.535 1.4 ;
        RECT 1.84 1.4 2 2.84 ;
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
      RECT 0.82 0.555 0.98 1.24 ;
      RECT 1.5 1.19 1.66 1.45 ;
      RECT 0.82 1.24 1.5 1.4 ;
      RECT 0.82 1.4 0.98 2.81 ;
      RECT 2.35 1.92 2.51 3.22 ;
      RECT 3.37 1.92 3.53 3.22 ;
      RECT 0.31 2.26 0.47 3.22 ;
      RECT 1.33 2.26 1.49 3.22 ;
  END
END obc_clkbuf_x4

END LIBRARY
