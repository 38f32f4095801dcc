VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO obc_tie
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN obc_tie 0 0 ;
  SIZE 1.44 BY 3.36 ;
  SYMMETRY X Y ;
  SITE obcSite ;
  PIN HI
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.102 LAYER Metal1 ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.039 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.575 1.215 1.345 1.425 ;
        RECT 0.55 1.24 0.575 1.4 ;
        RECT 1.12 1.425 1.28 2.6 ;
        RECT 0.685 2.6 0.845 2.86 ;
        RECT 0.845 2.6 1.28 2.76 ;
    END
  END HI
  PIN LO
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.102 LAYER Metal1 ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.039 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.175 0.5 0.335 0.76 ;
        RECT 0.16 0.56 0.175 1.895 ;
        RECT 0.175 0.76 0.32 1.895 ;
        RECT 0.095 1.895 0.865 2.105 ;
    END
  END LO
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.22 1.44 3.5 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.14 1.44 0.14 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.685 0.14 0.845 0.76 ;
      RECT 0.175 2.6 0.335 3.22 ;
  END
END obc_tie

END LIBRARY
