VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO og_mux2_2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN og_mux2_2 0 0 ;
  SIZE 4.8 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A0
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1742 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.295 2.14 1.6 2.3 ;
        RECT 1.295 2.3 1.585 2.5 ;
    END
  END A0
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1742 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.13 1.12 2.39 1.28 ;
        RECT 2.255 0.88 2.545 1.12 ;
        RECT 2.39 1.12 2.545 1.24 ;
    END
  END A1
  PIN S
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.3484 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.57 1.07 0.815 1.33 ;
        RECT 0.815 1.07 1.105 1.46 ;
        RECT 0.815 1.46 2.61 1.62 ;
        RECT 2.61 1.42 2.87 1.62 ;
    END
  END S
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.7068 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.695 1.33 3.94 2.09 ;
        RECT 3.94 0.55 4.1 3.21 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 4.8 4 ;
        RECT 0.74 2.58 0.9 3.56 ;
        RECT 2.83 2.58 2.99 3.56 ;
        RECT 3.43 2.27 3.59 3.56 ;
        RECT 4.45 2.27 4.61 3.56 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 4.8 0.22 ;
        RECT 0.74 0.22 0.9 0.86 ;
        RECT 2.83 0.22 2.99 0.86 ;
        RECT 3.43 0.22 3.59 1.15 ;
        RECT 4.45 0.22 4.61 1.15 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.23 0.6 0.39 1.96 ;
      RECT 0.23 1.96 0.39 3.18 ;
      RECT 0.39 1.8 2.61 1.96 ;
      RECT 1.65 1.12 1.91 1.28 ;
      RECT 1.7 0.6 1.86 1.12 ;
      RECT 1.82 2.14 2.08 2.24 ;
      RECT 1.82 2.24 3.09 2.4 ;
      RECT 1.87 2.4 2.03 3.18 ;
      RECT 2.61 1.8 2.87 2.06 ;
      RECT 3.09 1.62 3.35 1.78 ;
      RECT 3.09 1.78 3.25 2.4 ;
  END
END og_mux2_2

END LIBRARY
