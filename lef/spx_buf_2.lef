VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO spx_buf_2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN spx_buf_2 0 0 ;
  SIZE 2.88 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.2132 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.36 1.435 0.62 1.785 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.7068 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.82 0.675 2.08 0.835 ;
        RECT 1.82 2.28 2.08 3.23 ;
        RECT 1.82 0.675 2.08 3.23 ;
    END
  END X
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
        RECT 0.29 0.675 0.55 0.835 ;
        RECT 1.31 0.675 1.57 0.835 ;
        RECT 2.33 0.675 2.59 0.835 ;
        RECT 0 -0.22 2.88 0.22 ;
        RECT 0.29 0 0.55 0.675 ;
        RECT 1.31 0 1.57 0.675 ;
        RECT 2.33 0 2.59 0.675 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.8 0.675 1.06 0.835 ;
      RECT 0.8 2.28 1.06 3.23 ;
      RECT 0.8 1.53 1.64 1.69 ;
      RECT 0.8 0.675 1.06 3.23 ;
      RECT 1.38 1.435 1.64 1.785 ;
  END
END spx_buf_2

END LIBRARY
