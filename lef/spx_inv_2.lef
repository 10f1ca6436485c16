VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO spx_inv_2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN spx_inv_2 0 0 ;
  SIZE 1.92 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.4836 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.39 1.555 0.65 1.905 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.7068 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.83 0.55 1.09 1.18 ;
        RECT 0.83 2.28 1.09 3.23 ;
        RECT 0.83 0.55 1.09 3.23 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.32 2.28 0.58 3.23 ;
        RECT 1.34 2.28 1.6 3.23 ;
        RECT 0 3.56 1.92 4 ;
        RECT 0.32 3.23 0.58 3.78 ;
        RECT 1.34 3.23 1.6 3.78 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.32 0.55 0.58 1.18 ;
        RECT 1.34 0.55 1.6 1.18 ;
        RECT 0 -0.22 1.92 0.22 ;
        RECT 0.32 0 0.58 0.55 ;
        RECT 1.34 0 1.6 0.55 ;
    END
  END VSS
END spx_inv_2

END LIBRARY
