VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO og_tspc_dff_2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN og_tspc_dff_2 0 0 ;
  SIZE 6.24 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1482 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.335 2.08 0.625 2.48 ;
    END
  END D
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.299 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.255 2.08 2.545 2.48 ;
    END
  END CLK
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.7068 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 5.135 0.55 5.425 3.23 ;
    END
  END Q
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 6.24 4 ;
        RECT 0.23 2.68 0.39 3.56 ;
        RECT 2.07 2.87 2.23 3.56 ;
        RECT 3.42 2.58 3.58 3.56 ;
        RECT 4.69 2.27 4.85 3.56 ;
        RECT 5.71 2.27 5.87 3.56 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 6.24 0.22 ;
        RECT 0.74 0.22 0.9 0.86 ;
        RECT 1.56 0.22 1.72 1.16 ;
        RECT 3.11 0.22 3.27 0.76 ;
        RECT 4.69 0.22 4.85 1.15 ;
        RECT 5.71 0.22 5.87 1.15 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.23 0.6 0.39 1.56 ;
      RECT 0.39 1.4 2.42 1.56 ;
      RECT 1.05 1.56 1.21 3.28 ;
      RECT 1.56 1.74 1.72 3.13 ;
      RECT 1.72 1.74 3.885 1.9 ;
      RECT 2.6 0.56 2.76 1.74 ;
      RECT 4.065 0.5 4.225 3.18 ;
      RECT 4.225 1.74 4.855 1.9 ;
  END
END og_tspc_dff_2

END LIBRARY
