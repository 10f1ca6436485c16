VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO spx_inv_4
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN spx_inv_4 0 0 ;
  SIZE 2.88 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.9672 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.36 1.555 0.62 1.905 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.4136 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.8 0.55 1.06 1.18 ;
        RECT 1.82 0.55 2.08 1.18 ;
        RECT 0.8 2.28 1.06 3.23 ;
        RECT 1.82 2.28 2.08 3.23 ;
        RECT 0.8 1.65 2.08 1.81 ;
        RECT 0.8 0.55 1.06 3.23 ;
        RECT 1.82 0.55 2.08 3.23 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.29 2.28 0.55 3.23 ;
        RECT 1.31 2.28 1.57 3.23 ;
        RECT 2.33 2.28 2.59 3.23 ;
        RECT 0 3.56 2.88 4 ;
        RECT 0.29 3.23 0.55 3.78 ;
        RECT 1.31 3.23 1.57 3.78 ;
        RECT 2.33 3.23 2.59 3.78 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.29 0.55 0.55 1.18 ;
        RECT 1.31 0.55 1.57 1.18 ;
        RECT 2.33 0.55 2.59 1.18 ;
        RECT 0 -0.22 2.88 0.22 ;
        RECT 0.29 0 0.55 0.55 ;
        RECT 1.31 0 1.57 0.55 ;
        RECT 2.33 0 2.59 0.55 ;
    END
  END VSS
END spx_inv_4

END LIBRARY
