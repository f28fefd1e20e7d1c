# Written by ilex.lef from build/gds/ilex_oai22_1.gds
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ilex_oai22_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ilex_oai22_1 0 0 ;
  SIZE 4.32 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.041 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.37 2.14 3.26 2.3 ;
        RECT 3.035 1.04 3.325 1.36 ;
        RECT 3.1 1.04 3.26 2.3 ;
        RECT 2.42 2.14 2.58 3.03 ;
    END
  END Y
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2418 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.72 1.12 2.24 1.28 ;
        RECT 0.315 0.78 0.88 1.02 ;
        RECT 0.315 0.7 0.605 1.02 ;
        RECT 2.03 1.46 2.29 1.62 ;
        RECT 2.03 1.12 2.24 1.62 ;
        RECT 0.72 0.78 0.88 1.28 ;
    END
  END A1
  PIN A2
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2418 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.06 1.46 1.61 1.62 ;
        RECT 0.995 1.72 1.285 2.04 ;
        RECT 1.06 1.46 1.285 2.04 ;
    END
  END A2
  PIN B1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2418 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.74 1.8 2.92 1.96 ;
        RECT 1.675 2.06 1.965 2.38 ;
        RECT 1.74 1.8 1.965 2.38 ;
        RECT 2.76 1.68 2.92 1.96 ;
    END
  END B1
  PIN B2
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2418 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.44 1.75 4.005 2.01 ;
        RECT 3.715 1.72 4.005 2.04 ;
    END
  END B2
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    NETEXPR "VDD VDD!" ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 4.32 4 ;
        RECT 1.01 3.16 1.27 3.32 ;
        RECT 3.73 3.16 3.99 3.32 ;
        RECT 1.06 2.43 1.22 4 ;
        RECT 3.78 2.43 3.94 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    NETEXPR "VSS VSS!" ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 4.32 0.22 ;
        RECT 1.69 0.44 1.95 0.6 ;
        RECT 1.74 -0.22 1.9 0.6 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 2.37 0.44 3.99 0.6 ;
      RECT 1.06 0.78 2.58 0.94 ;
      RECT 1.01 0.44 1.27 0.6 ;
      RECT 1.06 0.44 1.27 0.94 ;
      RECT 2.37 0.44 2.58 0.94 ;
      RECT 2.42 0.44 2.58 0.99 ;
      RECT 3.78 0.44 3.94 0.99 ;
  END
END ilex_oai22_1

END LIBRARY
