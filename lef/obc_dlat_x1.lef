VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO obc_dlat_x1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN obc_dlat_x1 0 0 ;
  SIZE 5.76 BY 3.36 ;
  SYMMETRY X Y ;
  SITE obcSite ;
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1352 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.12 1.58 1.925 1.74 ;
        RECT 1.12 1.74 1.28 2.08 ;
        RECT 0.575 1.895 0.865 1.92 ;
        RECT 0.575 1.92 0.865 2.105 ;
        RECT 0.865 1.92 1.12 2.08 ;
    END
  END D
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2444 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.64 1.19 0.885 1.45 ;
        RECT 0.53 1.215 0.64 1.425 ;
        RECT 0.885 1.215 0.91 1.425 ;
    END
  END CLK
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.5508 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 4.915 0.5 5.075 0.76 ;
        RECT 4.895 0.535 4.915 0.745 ;
        RECT 5.075 0.535 5.185 0.745 ;
        RECT 5.075 0.745 5.12 1.74 ;
        RECT 4.96 0.76 5.075 1.58 ;
        RECT 4.915 1.58 5.075 2.86 ;
    END
  END Q
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.22 5.76 3.5 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.14 5.76 0.14 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.46 0.14 1.62 0.76 ;
      RECT 3.81 0.14 3.97 0.76 ;
      RECT 5.425 0.14 5.585 0.76 ;
      RECT 0.865 0.5 1.025 0.76 ;
      RECT 2.14 0.5 2.3 0.76 ;
      RECT 2.82 0.5 2.98 0.76 ;
      RECT 4.405 0.5 4.565 0.9 ;
      RECT 1.91 0.535 2.14 0.745 ;
      RECT 2.3 0.535 2.305 0.745 ;
      RECT 0.16 0.56 0.865 0.72 ;
      RECT 2.98 0.56 3.04 0.93 ;
      RECT 3.04 0.56 3.2 0.9 ;
      RECT 0.16 0.72 0.32 2.6 ;
      RECT 2.43 0.9 2.69 1.2 ;
      RECT 3.04 0.9 3.32 1.06 ;
      RECT 4.405 0.9 4.64 1.06 ;
      RECT 3.16 1.06 3.32 1.4 ;
      RECT 4.48 1.06 4.64 2.26 ;
      RECT 2.255 1.2 2.865 1.24 ;
      RECT 1.155 1.24 2.82 1.4 ;
      RECT 2.82 1.24 2.98 1.84 ;
      RECT 3.32 1.24 4.275 1.4 ;
      RECT 3.505 1.58 4.48 1.74 ;
      RECT 2.08 1.84 2.475 2.08 ;
      RECT 2.82 1.84 3.285 2.08 ;
      RECT 1.6 1.92 1.76 2.26 ;
      RECT 1.76 1.92 2.08 2.08 ;
      RECT 3.47 1.92 3.63 2.6 ;
      RECT 3.63 1.92 4.275 2.08 ;
      RECT 5.425 1.92 5.585 3.22 ;
      RECT 1.12 2.26 1.28 2.6 ;
      RECT 1.28 2.26 1.76 2.42 ;
      RECT 4.405 2.26 4.64 2.42 ;
      RECT 4.405 2.42 4.565 2.86 ;
      RECT 1.97 2.575 2.35 2.785 ;
      RECT 0.16 2.6 1.28 2.76 ;
      RECT 1.46 2.6 1.62 3.22 ;
      RECT 2.82 2.6 2.98 2.86 ;
      RECT 2.98 2.6 3.63 2.76 ;
      RECT 3.81 2.6 3.97 3.22 ;
      RECT 0.865 2.76 1.025 2.86 ;
      RECT 2.14 2.785 2.3 2.86 ;
    LAYER Metal2 ;
      RECT 2.06 0.495 2.26 2.825 ;
  END
END obc_dlat_x1

END LIBRARY
