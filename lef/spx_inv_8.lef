VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO spx_inv_8
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN spx_inv_8 0 0 ;
  SIZE 4.8 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 1.9344 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.3 1.555 0.56 1.905 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 2.8272 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.74 0.55 1 1.18 ;
        RECT 1.76 0.55 2.02 1.18 ;
        RECT 2.78 0.55 3.04 1.18 ;
        RECT 3.8 0.55 4.06 1.18 ;
        RECT 0.74 2.28 1 3.23 ;
        RECT 1.76 2.28 2.02 3.23 ;
        RECT 2.78 2.28 3.04 3.23 ;
        RECT 3.8 2.28 4.06 3.23 ;
        RECT 0.74 1.65 4.06 1.81 ;
        RECT 0.74 0.55 1 3.23 ;
        RECT 1.76 0.55 2.02 3.23 ;
        RECT 2.78 0.55 3.04 3.23 ;
        RECT 3.8 0.55 4.06 3.23 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.23 2.28 0.49 3.23 ;
        RECT 1.25 2.28 1.51 3.23 ;
        RECT 2.27 2.28 2.53 3.23 ;
        RECT 3.29 2.28 3.55 3.23 ;
        RECT 4.31 2.28 4.57 3.23 ;
        RECT 0 3.56 4.8 4 ;
        RECT 0.23 3.23 0.49 3.78 ;
        RECT 1.25 3.23 1.51 3.78 ;
        RECT 2.27 3.23 2.53 3.78 ;
        RECT 3.29 3.23 3.55 3.78 ;
        RECT 4.31 3.23 4.57 3.78 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.23 0.55 0.49 1.18 ;
        RECT 1.25 0.55 1.51 1.18 ;
        RECT 2.27 0.55 2.53 1.18 ;
        RECT 3.29 0.55 3.55 1.18 ;
        RECT 4.31 0.55 4.57 1.18 ;
        RECT 0 -0.22 4.8 0.22 ;
        RECT 0.23 0 0.49 0.55 ;
        RECT 1.25 0 1.51 0.55 ;
        RECT 2.27 0 2.53 0.55 ;
        RECT 3.29 0 3.55 0.55 ;
        RECT 4.31 0 4.57 0.55 ;
    END
  END VSS
END spx_inv_8

END LIBRARY
