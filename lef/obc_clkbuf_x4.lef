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
        RECT 0.64 1.89 0.91 2.08 ;
        RECT 0.095 1.895 0.64 2.08 ;
        RECT 0.095 2.08 0.865 2.105 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.1932 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.975 0.5 2.08 0.76 ;
        RECT 2.08 0.5 2.135 1.24 ;
        RECT 2.995 0.5 3.155 2.86 ;
        RECT 2.135 0.535 2.305 0.745 ;
        RECT 2.135 0.745 2.24 1.24 ;
        RECT 2.08 1.24 2.995 1.4 ;
        RECT 1.975 2.26 2.995 2.42 ;
        RECT 1.975 2.42 2.135 2.86 ;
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
      RECT 0.445 0.14 0.605 0.76 ;
      RECT 1.465 0.14 1.625 0.76 ;
      RECT 2.485 0.14 2.645 0.76 ;
      RECT 3.505 0.14 3.665 0.76 ;
      RECT 0.955 0.5 1.115 0.76 ;
      RECT 1.115 0.56 1.28 0.94 ;
      RECT 1.12 0.94 1.28 1.4 ;
      RECT 1.28 1.24 1.845 1.4 ;
      RECT 1.6 1.4 1.76 1.92 ;
      RECT 1.465 1.92 1.76 2.08 ;
      RECT 1.465 2.08 1.625 2.26 ;
      RECT 1.12 2.26 1.625 2.42 ;
      RECT 1.12 2.42 1.28 2.6 ;
      RECT 0.445 2.6 0.605 3.22 ;
      RECT 0.955 2.6 1.28 2.76 ;
      RECT 1.465 2.6 1.625 3.22 ;
      RECT 2.485 2.6 2.645 3.22 ;
      RECT 3.505 2.6 3.665 3.22 ;
      RECT 0.955 2.76 1.115 2.86 ;
  END
END obc_clkbuf_x4

END LIBRARY
