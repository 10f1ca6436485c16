VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO spx_inv_16
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN spx_inv_16 0 0 ;
  SIZE 9.12 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 3.8688 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.42 1.555 0.68 1.905 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 5.6544 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.86 0.55 1.12 1.18 ;
        RECT 1.88 0.55 2.14 1.18 ;
        RECT 2.9 0.55 3.16 1.18 ;
        RECT 3.92 0.55 4.18 1.18 ;
        RECT 4.94 0.55 5.2 1.18 ;
        RECT 5.96 0.55 6.22 1.18 ;
        RECT 6.98 0.55 7.24 1.18 ;
        RECT 8 0.55 8.26 1.18 ;
        RECT 0.86 2.28 1.12 3.23 ;
        RECT 1.88 2.28 2.14 3.23 ;
        RECT 2.9 2.28 3.16 3.23 ;
        RECT 3.92 2.28 4.18 3.23 ;
        RECT 4.94 2.28 5.2 3.23 ;
        RECT 5.96 2.28 6.22 3.23 ;
        RECT 6.98 2.28 7.24 3.23 ;
        RECT 8 2.28 8.26 3.23 ;
        RECT 0.86 1.65 8.26 1.81 ;
        RECT 0.86 0.55 1.12 3.23 ;
        RECT 1.88 0.55 2.14 3.23 ;
        RECT 2.9 0.55 3.16 3.23 ;
        RECT 3.92 0.55 4.18 3.23 ;
        RECT 4.94 0.55 5.2 3.23 ;
        RECT 5.96 0.55 6.22 3.23 ;
        RECT 6.98 0.55 7.24 3.23 ;
        RECT 8 0.55 8.26 3.23 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.35 2.28 0.61 3.23 ;
        RECT 1.37 2.28 1.63 3.23 ;
        RECT 2.39 2.28 2.65 3.23 ;
        RECT 3.41 2.28 3.67 3.23 ;
        RECT 4.43 2.28 4.69 3.23 ;
        RECT 5.45 2.28 5.71 3.23 ;
        RECT 6.47 2.28 6.73 3.23 ;
        RECT 7.49 2.28 7.75 3.23 ;
        RECT 8.51 2.28 8.77 3.23 ;
        RECT 0 3.56 9.12 4 ;
        RECT 0.35 3.23 0.61 3.78 ;
        RECT 1.37 3.23 1.63 3.78 ;
        RECT 2.39 3.23 2.65 3.78 ;
        RECT 3.41 3.23 3.67 3.78 ;
        RECT 4.43 3.23 4.69 3.78 ;
        RECT 5.45 3.23 5.71 3.78 ;
        RECT 6.47 3.23 6.73 3.78 ;
        RECT 7.49 3.23 7.75 3.78 ;
        RECT 8.51 3.23 8.77 3.78 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.35 0.55 0.61 1.18 ;
        RECT 1.37 0.55 1.63 1.18 ;
        RECT 2.39 0.55 2.65 1.18 ;
        RECT 3.41 0.55 3.67 1.18 ;
        RECT 4.43 0.55 4.69 1.18 ;
        RECT 5.45 0.55 5.71 1.18 ;
        RECT 6.47 0.55 6.73 1.18 ;
        RECT 7.49 0.55 7.75 1.18 ;
        RECT 8.51 0.55 8.77 1.18 ;
        RECT 0 -0.22 9.12 0.22 ;
        RECT 0.35 0 0.61 0.55 ;
        RECT 1.37 0 1.63 0.55 ;
        RECT 2.39 0 2.65 0.55 ;
        RECT 3.41 0 3.67 0.55 ;
        RECT 4.43 0 4.69 0.55 ;
        RECT 5.45 0 5.71 0.55 ;
        RECT 6.47 0 6.73 0.55 ;
        RECT 7.49 0 7.75 0.55 ;
        RECT 8.51 0 8.77 0.55 ;
    END
  END VSS
END spx_inv_16

END LIBRARY
