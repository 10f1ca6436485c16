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
    ANTENNAGATEAREA 0.2392 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.33 1.17 0.59 1.52 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.3452 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.79 0.715 2.05 0.875 ;
        RECT 2.81 0.715 3.07 0.875 ;
        RECT 1.79 2.245 2.05 3.23 ;
        RECT 2.81 2.245 3.07 3.23 ;
        RECT 1.79 1.265 3.07 1.425 ;
        RECT 1.79 0.715 2.05 3.23 ;
        RECT 2.81 0.715 3.07 3.23 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.26 2.245 0.52 3.23 ;
        RECT 1.28 2.245 1.54 3.23 ;
        RECT 2.3 2.245 2.56 3.23 ;
        RECT 3.32 2.245 3.58 3.23 ;
        RECT 0 3.56 3.84 4 ;
        RECT 0.26 3.23 0.52 3.78 ;
        RECT 1.28 3.23 1.54 3.78 ;
        RECT 2.3 3.23 2.56 3.78 ;
        RECT 3.32 3.23 3.58 3.78 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.26 0.715 0.52 0.875 ;
        RECT 1.28 0.715 1.54 0.875 ;
        RECT 2.3 0.715 2.56 0.875 ;
        RECT 3.32 0.715 3.58 0.875 ;
        RECT 0 -0.22 3.84 0.22 ;
        RECT 0.26 0 0.52 0.715 ;
        RECT 1.28 0 1.54 0.715 ;
        RECT 2.3 0 2.56 0.715 ;
        RECT 3.32 0 3.58 0.715 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.77 0.715 1.03 0.875 ;
      RECT 0.77 2.245 1.03 3.23 ;
      RECT 0.77 1.265 1.61 1.425 ;
      RECT 0.77 0.715 1.03 3.23 ;
      RECT 1.35 1.17 1.61 1.52 ;
  END
END spx_clkbuf_4

END LIBRARY
