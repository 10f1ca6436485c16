VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO spx_inv_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN spx_inv_1 0 0 ;
  SIZE 1.44 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.2418 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.405 1.555 0.665 1.905 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.6324 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.845 0.55 1.105 1.18 ;
        RECT 0.845 2.28 1.105 3.23 ;
        RECT 0.845 0.55 1.105 3.23 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.335 2.28 0.595 3.23 ;
        RECT 0 3.56 1.44 4 ;
        RECT 0.335 3.23 0.595 3.78 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.335 0.55 0.595 1.18 ;
        RECT 0 -0.22 1.44 0.22 ;
        RECT 0.335 0 0.595 0.55 ;
    END
  END VSS
END spx_inv_1

END LIBRARY
