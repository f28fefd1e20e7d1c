# Written by ilex.lef from build/gds/ilex_oai22_2.gds
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ilex_oai22_2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ilex_oai22_2 0 0 ;
  SIZE 8.16 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 2.073 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.32 1.12 6.2 1.28 ;
        RECT 1.96 0.78 3.48 0.94 ;
        RECT 6.04 2.14 7.27 2.3 ;
        RECT 0.94 1.12 2.12 1.28 ;
        RECT 0.94 1.07 1.505 1.33 ;
        RECT 0.89 2.14 1.44 2.3 ;
        RECT 1.215 1.04 1.505 1.36 ;
        RECT 1.28 1.04 1.44 2.3 ;
        RECT 6.04 1.12 6.2 2.3 ;
        RECT 1.96 0.78 2.12 1.28 ;
        RECT 3.32 0.78 3.48 1.28 ;
    END
  END Y
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.4836 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 6.655 1.38 6.945 1.7 ;
    END
  END A1
  PIN A2
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.4836 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 4.615 1.72 4.905 2.04 ;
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
        RECT 2.25 3.16 2.51 3.32 ;
        RECT 3.61 3.16 3.87 3.32 ;
        RECT 5.65 3.16 5.91 3.32 ;
        RECT 3.66 2.43 3.82 4 ;
        RECT 2.3 3.16 2.46 4 ;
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
        RECT 6.33 0.78 7.9 0.94 ;
        RECT 4.29 0.44 4.55 0.6 ;
        RECT 7.69 0.44 7.95 0.6 ;
        RECT 7.69 0.44 7.9 0.94 ;
        RECT 7.74 -0.22 7.9 0.99 ;
        RECT 4.34 -0.22 4.5 0.6 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.21 0.44 3.87 0.6 ;
      RECT 4.97 2.48 7.95 2.64 ;
      RECT 0.26 2.48 3.19 2.64 ;
      RECT 5.02 0.44 7.27 0.6 ;
      RECT 3.66 0.78 5.23 0.94 ;
      RECT 3.66 0.44 3.87 0.94 ;
      RECT 5.02 0.44 5.23 0.94 ;
      RECT 0.26 2.43 0.42 3.03 ;
      RECT 0.26 0.44 0.42 0.99 ;
      RECT 1.62 2.48 1.78 3.03 ;
      RECT 2.98 2.48 3.14 3.03 ;
      RECT 5.02 2.48 5.18 3.03 ;
      RECT 6.38 2.48 6.54 3.03 ;
      RECT 7.74 2.48 7.9 3.03 ;
  END
END ilex_oai22_2

END LIBRARY
