# Written by ilex.lef from build/gds/ilex_aoi22_2.gds
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ilex_aoi22_2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ilex_aoi22_2 0 0 ;
  SIZE 8.16 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 2.082 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.89 2.14 6.2 2.3 ;
        RECT 6.04 1.12 7.27 1.28 ;
        RECT 0.94 1.12 1.44 1.33 ;
        RECT 1.215 1.38 1.505 1.7 ;
        RECT 1.215 1.12 1.44 1.7 ;
        RECT 1.28 1.12 1.44 2.3 ;
        RECT 6.04 1.12 6.2 2.3 ;
        RECT 0.94 1.07 1.1 1.33 ;
    END
  END Y
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.4836 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 6.655 1.72 6.945 2.04 ;
    END
  END A1
  PIN A2
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.4836 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 4.615 1.38 4.905 1.7 ;
    END
  END A2
  PIN B1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.4836 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.195 1.46 0.76 1.7 ;
        RECT 0.195 1.38 0.485 1.7 ;
        RECT 0.6 1.46 0.76 1.74 ;
    END
  END B1
  PIN B2
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.4836 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.575 1.38 2.865 1.7 ;
    END
  END B2
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    NETEXPR "VDD VDD!" ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 8.16 4 ;
        RECT 4.29 3.16 4.55 3.32 ;
        RECT 5.65 3.16 5.91 3.32 ;
        RECT 7.69 3.16 7.95 3.32 ;
        RECT 7.74 2.43 7.9 4 ;
        RECT 4.34 3.16 4.5 4 ;
        RECT 5.7 3.16 5.86 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    NETEXPR "VSS VSS!" ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 8.16 0.22 ;
        RECT 4.34 0.78 5.91 0.94 ;
        RECT 2.25 0.44 2.51 0.6 ;
        RECT 3.61 0.44 3.87 0.6 ;
        RECT 3.66 -0.22 3.82 0.99 ;
        RECT 4.34 -0.22 4.5 0.94 ;
        RECT 2.3 -0.22 2.46 0.6 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.26 2.48 7.27 2.64 ;
      RECT 4.97 0.44 7.95 0.6 ;
      RECT 0.21 0.44 1.83 0.6 ;
      RECT 1.62 0.78 3.19 0.94 ;
      RECT 1.62 0.44 1.83 0.94 ;
      RECT 0.26 2.43 0.42 3.03 ;
      RECT 0.26 0.44 0.42 0.99 ;
      RECT 1.62 0.44 1.78 0.99 ;
      RECT 1.62 2.48 1.78 3.03 ;
      RECT 3.66 2.48 3.82 3.03 ;
      RECT 5.02 2.48 5.18 3.03 ;
      RECT 7.06 2.48 7.22 3.03 ;
      RECT 7.74 0.44 7.9 0.99 ;
  END
END ilex_aoi22_2

END LIBRARY
