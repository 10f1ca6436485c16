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
    ANTENNAGATEAREA 0.2314 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.33 1.465 0.59 1.815 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.4212 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.79 0.55 2.05 1.05 ;
        RECT 2.81 0.55 3.07 1.05 ;
        RECT 1.79 2.23 2.05 3.23 ;
        RECT 2.81 2.23 3.07 3.23 ;
        RECT 1.79 1.56 3.07 1.72 ;
        RECT 1.79 0.55 2.05 3.23 ;
        RECT 2.81 0.55 3.07 3.23 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.26 2.23 0.52 3.23 ;
        RECT 1.28 2.23 1.54 3.23 ;
        RECT 2.3 2.23 2.56 3.23 ;
        RECT 3.32 2.23 3.58 3.23 ;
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
        RECT 0.26 0.55 0.52 1.05 ;
        RECT 1.28 0.55 1.54 1.05 ;
        RECT 2.3 0.55 2.56 1.05 ;
        RECT 3.32 0.55 3.58 1.05 ;
        RECT 0 -0.22 3.84 0.22 ;
        RECT 0.26 0 0.52 0.55 ;
        RECT 1.28 0 1.54 0.55 ;
        RECT 2.3 0 2.56 0.55 ;
        RECT 3.32 0 3.58 0.55 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.77 0.55 1.03 1.05 ;
      RECT 0.77 2.23 1.03 3.23 ;
      RECT 0.77 1.56 1.61 1.72 ;
      RECT 0.77 0.55 1.03 3.23 ;
      RECT 1.35 1.465 1.61 1.815 ;
  END
END spx_clkbuf_4

END LIBRARY
