VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO og_msdff_2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN og_msdff_2 0 0 ;
  SIZE 9.12 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.476 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.775 1.5 2.045 1.9 ;
        RECT 2.045 0.79 2.205 3.02 ;
    END
  END D
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2418 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.605 1.79 1.105 2.09 ;
    END
  END CLK
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.7068 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 8.015 0.55 8.305 3.21 ;
    END
  END Q
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 9.12 4 ;
        RECT 0.775 2.27 0.935 3.56 ;
        RECT 3.94 2.42 4.1 3.56 ;
        RECT 6.345 2.42 6.505 3.56 ;
        RECT 7.57 2.27 7.73 3.56 ;
        RECT 8.59 2.27 8.75 3.56 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 9.12 0.22 ;
        RECT 0.775 0.22 0.935 1.15 ;
        RECT 3.94 0.22 4.1 1.05 ;
        RECT 6.345 0.22 6.505 1.05 ;
        RECT 7.57 0.22 7.73 1.15 ;
        RECT 8.59 0.22 8.75 1.15 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.265 0.55 0.425 1.39 ;
      RECT 0.265 1.39 0.945 1.55 ;
      RECT 0.265 1.55 0.425 3.21 ;
      RECT 0.945 1.34 1.105 1.6 ;
      RECT 1.285 0.55 1.445 3.21 ;
      RECT 1.445 2.66 1.865 2.82 ;
      RECT 2.385 2.02 2.94 2.28 ;
      RECT 2.78 1.23 2.94 2.02 ;
      RECT 3.12 0.79 3.28 1.28 ;
      RECT 3.12 1.28 4.11 1.44 ;
      RECT 3.12 1.44 3.28 3.02 ;
      RECT 3.72 2.07 4.45 2.23 ;
      RECT 4.11 1.23 4.27 1.49 ;
      RECT 4.45 0.79 4.61 3.02 ;
      RECT 4.79 1.23 5.345 1.49 ;
      RECT 5.185 1.49 5.345 2.28 ;
      RECT 5.525 0.79 5.685 1.28 ;
      RECT 5.525 1.28 6.515 1.44 ;
      RECT 5.525 1.44 5.685 3.02 ;
      RECT 6.125 2.07 6.855 2.23 ;
      RECT 6.515 1.23 6.675 1.49 ;
      RECT 6.855 0.79 7.015 3.02 ;
  END
END og_msdff_2

END LIBRARY
