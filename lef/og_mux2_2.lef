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
      ANTENNAGATEAREA 0.273 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.775 1.28 2.065 1.94 ;
    END
  END A0
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.273 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.295 0.94 2.34 1.1 ;
        RECT 1.295 1.1 1.585 1.79 ;
        RECT 2.34 0.94 2.5 1.79 ;
    END
  END A1
  PIN S
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.4602 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.65 1.58 0.815 1.74 ;
        RECT 0.815 1.53 1.105 2.13 ;
    END
  END S
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.836 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.87 0.66 4.03 3.15 ;
        RECT 4.03 1.44 4.465 2.03 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 4.8 4 ;
        RECT 0.7 3.02 0.86 3.56 ;
        RECT 3.36 2.34 3.52 3.56 ;
        RECT 4.38 2.21 4.54 3.56 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 4.8 0.22 ;
        RECT 0.7 0.22 0.86 0.76 ;
        RECT 3.36 0.22 3.52 0.76 ;
        RECT 4.38 0.22 4.54 1.26 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.19 0.6 0.35 2.68 ;
      RECT 0.19 2.68 1.04 2.84 ;
      RECT 0.19 2.84 0.35 3.18 ;
      RECT 1.04 2.68 1.2 3.07 ;
      RECT 1.04 3.07 3.02 3.23 ;
      RECT 1.69 0.5 1.85 0.71 ;
      RECT 1.69 0.71 1.85 0.76 ;
      RECT 1.85 0.55 2.84 0.71 ;
      RECT 2 2.12 2.16 2.17 ;
      RECT 2 2.17 2.16 2.72 ;
      RECT 2.16 2.17 2.84 2.33 ;
      RECT 2.68 0.71 2.84 1.1 ;
      RECT 2.68 1.1 2.84 2.17 ;
      RECT 2.84 0.94 3.53 1.1 ;
      RECT 3.02 1.53 3.18 3.23 ;
      RECT 3.53 0.94 3.69 1.79 ;
  END
END og_mux2_2

END LIBRARY
