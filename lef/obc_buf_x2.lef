VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO obc_buf_x2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN obc_buf_x2 0 0 ;
  SIZE 2.4 BY 3.36 ;
  SYMMETRY X Y ;
  SITE obcSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.63 1.53 0.79 1.58 ;
        RECT 0.615 1.58 0.825 1.99 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.295 0.82 1.455 2.84 ;
        RECT 1.095 1.175 1.295 1.465 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.22 2.4 3.5 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.14 2.4 0.14 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.785 0.14 0.945 0.76 ;
      RECT 1.805 0.14 1.965 0.76 ;
      RECT 0.275 0.62 0.435 1.175 ;
      RECT 0.25 1.175 0.46 1.465 ;
      RECT 1.635 1.175 1.955 1.465 ;
      RECT 0.275 1.465 0.435 2.86 ;
      RECT 1.805 1.92 1.965 3.22 ;
      RECT 0.785 2.26 0.945 3.22 ;
    LAYER Metal2 ;
      RECT 0.21 1.22 1.94 1.42 ;
  END
END obc_buf_x2

END LIBRARY
