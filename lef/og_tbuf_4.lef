VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO og_tbuf_4
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN og_tbuf_4 0 0 ;
  SIZE 6.72 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2496 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 5.615 1.72 5.905 2.09 ;
    END
  END A
  PIN TE_B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.7202 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.815 1.72 1.105 2.09 ;
    END
  END TE_B
  PIN Z
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.4136 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.695 0.86 3.985 1.7 ;
        RECT 3.695 1.7 4.78 1.86 ;
        RECT 3.695 1.86 3.985 2.9 ;
        RECT 4.78 0.86 4.94 2.9 ;
    END
  END Z
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 6.72 4 ;
        RECT 0.7 2.68 0.86 3.56 ;
        RECT 1.72 2.64 1.88 3.56 ;
        RECT 2.74 2.64 2.9 3.56 ;
        RECT 5.8 2.27 5.96 3.56 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 6.72 0.22 ;
        RECT 0.7 0.22 0.86 0.82 ;
        RECT 1.72 0.22 1.88 0.85 ;
        RECT 2.74 0.22 2.9 0.85 ;
        RECT 5.8 0.22 5.96 1.18 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.19 0.56 0.35 3.28 ;
      RECT 0.35 1.38 1.05 1.54 ;
      RECT 1.21 0.55 1.37 1.12 ;
      RECT 1.21 1.12 3.25 1.28 ;
      RECT 1.21 2.26 3.25 2.42 ;
      RECT 1.21 2.42 1.37 3.21 ;
      RECT 2.23 0.55 2.39 1.12 ;
      RECT 2.23 2.42 2.39 3.21 ;
      RECT 3.25 0.44 5.29 0.6 ;
      RECT 3.25 0.6 3.41 1.28 ;
      RECT 3.25 2.26 3.41 3.18 ;
      RECT 3.25 3.18 5.29 3.34 ;
      RECT 4.27 0.6 4.43 1.15 ;
      RECT 4.27 2.27 4.43 3.18 ;
      RECT 5.24 1.38 6.31 1.54 ;
      RECT 5.29 0.44 5.45 1.15 ;
      RECT 5.29 2.27 5.45 3.34 ;
      RECT 6.31 0.58 6.47 3.21 ;
  END
END og_tbuf_4

END LIBRARY
