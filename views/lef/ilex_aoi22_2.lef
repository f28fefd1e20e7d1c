# Written by ilex.lef from build/gds/ilex_aoi22_2.gds
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ilex_aoi22_2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ilex_aoi22_2 0 0 ;
  SIZE 5.28 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.6346 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.73 2.48 4.64 2.64 ;
        RECT 1.32 0.78 2.89 0.94 ;
        RECT 2.73 1.12 4.08 1.28 ;
        RECT 1.71 2.14 2.89 2.3 ;
        RECT 1.645 1.72 1.935 2.04 ;
        RECT 3.87 0.78 4.13 0.94 ;
        RECT 1.71 1.72 1.935 2.3 ;
        RECT 3.87 0.78 4.08 1.28 ;
        RECT 2.73 0.78 2.89 2.64 ;
    END
  END Y
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.4836 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.965 1.72 1.255 2.04 ;
    END
  END A1
  PIN A2
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.4836 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.435 1.12 2.55 1.28 ;
        RECT 0.37 1.38 0.66 1.7 ;
        RECT 0.435 1.12 0.66 1.7 ;
        RECT 2.39 1.12 2.55 1.74 ;
    END
  END A2
  PIN B1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.4836 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 4.175 1.46 4.655 1.7 ;
        RECT 4.365 1.38 4.655 1.7 ;
        RECT 4.175 1.46 4.335 1.74 ;
    END
  END B1
  PIN B2
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.4836 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.41 2.14 5.1 2.3 ;
        RECT 3.07 1.72 3.635 1.96 ;
        RECT 3.345 1.72 3.635 2.04 ;
        RECT 3.41 1.72 3.635 2.3 ;
        RECT 4.94 1.75 5.1 2.3 ;
        RECT 3.07 1.68 3.23 1.96 ;
    END
  END B2
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    NETEXPR "VDD VDD!" ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 5.28 4 ;
        RECT 0.64 2.82 0.9 2.98 ;
        RECT 2 3.16 2.26 3.32 ;
        RECT 0.69 2.82 0.85 4 ;
        RECT 2.05 3.16 2.21 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    NETEXPR "VSS VSS!" ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 5.28 0.22 ;
        RECT 0.13 0.78 0.39 0.94 ;
        RECT 2.68 0.44 2.94 0.6 ;
        RECT 4.89 0.78 5.15 0.94 ;
        RECT 0.18 -0.22 0.34 0.94 ;
        RECT 4.94 -0.22 5.1 0.94 ;
        RECT 2.73 -0.22 2.89 0.6 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 2.39 2.82 5.15 2.98 ;
      RECT 0.18 2.48 2.55 2.64 ;
      RECT 0.69 0.44 2.26 0.6 ;
      RECT 3.41 0.44 4.59 0.6 ;
      RECT 0.64 0.78 0.9 0.94 ;
      RECT 3.36 0.78 3.62 0.94 ;
      RECT 0.69 0.44 0.9 0.94 ;
      RECT 3.41 0.44 3.62 0.94 ;
      RECT 0.18 2.43 0.34 3.03 ;
      RECT 1.37 2.48 1.53 3.03 ;
      RECT 4.43 0.44 4.59 0.99 ;
      RECT 2.39 2.48 2.55 2.98 ;
  END
END ilex_aoi22_2

END LIBRARY
