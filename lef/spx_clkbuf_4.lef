VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO spx_clkbuf_4
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN spx_clkbuf_4 0 0 ;
  SIZE 3.84 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.3536 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.295 1.465 0.555 1.815 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.4136 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.825 0.65 2.085 0.81 ;
        RECT 2.845 0.65 3.105 0.81 ;
        RECT 1.825 2.51 2.085 3.23 ;
        RECT 2.845 2.51 3.105 3.23 ;
        RECT 1.825 1.56 3.105 1.72 ;
        RECT 1.825 0.65 2.085 3.23 ;
        RECT 2.845 0.65 3.105 3.23 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.225 2.51 0.485 3.23 ;
        RECT 1.245 2.51 1.505 3.23 ;
        RECT 2.335 2.51 2.595 3.23 ;
        RECT 3.355 2.51 3.615 3.23 ;
        RECT 0 3.56 3.84 4 ;
        RECT 0.225 3.23 0.485 3.78 ;
        RECT 1.245 3.23 1.505 3.78 ;
        RECT 2.335 3.23 2.595 3.78 ;
        RECT 3.355 3.23 3.615 3.78 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.225 0.65 0.485 0.81 ;
        RECT 1.245 0.65 1.505 0.81 ;
        RECT 2.335 0.65 2.595 0.81 ;
        RECT 3.355 0.65 3.615 0.81 ;
        RECT 0 -0.22 3.84 0.22 ;
        RECT 0.225 0 0.485 0.65 ;
        RECT 1.245 0 1.505 0.65 ;
        RECT 2.335 0 2.595 0.65 ;
        RECT 3.355 0 3.615 0.65 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.735 0.65 0.995 0.81 ;
      RECT 0.735 2.51 0.995 3.23 ;
      RECT 0.735 1.56 1.645 1.72 ;
      RECT 0.735 0.65 0.995 3.23 ;
      RECT 1.385 1.465 1.645 1.815 ;
  END
END spx_clkbuf_4

END LIBRARY
