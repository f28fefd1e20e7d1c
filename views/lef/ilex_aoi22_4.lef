# Written by ilex.lef from build/gds/ilex_aoi22_4.gds
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ilex_aoi22_4
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ilex_aoi22_4 0 0 ;
  SIZE 13.44 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 4.164 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.17 2.14 10.2 2.3 ;
        RECT 0.81 1.12 2.43 1.28 ;
        RECT 11.01 1.12 12.63 1.28 ;
        RECT 10.04 1.46 11.22 1.62 ;
        RECT 0.86 1.12 1.425 1.36 ;
        RECT 1.135 1.04 1.425 1.36 ;
        RECT 0.81 2.14 1.07 2.3 ;
        RECT 11.01 1.12 11.22 1.62 ;
        RECT 0.86 1.12 1.02 2.3 ;
        RECT 2.22 1.12 2.38 2.3 ;
        RECT 10.04 1.46 10.2 2.3 ;
    END
  END Y
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.9672 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 10.67 1.8 12.24 1.96 ;
        RECT 11.4 1.75 12.24 2.01 ;
        RECT 11.675 1.72 11.965 2.04 ;
    END
  END A1
  PIN A2
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.9672 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 7.255 1.38 7.545 1.7 ;
    END
  END A2
  PIN B1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.9672 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.115 1.46 0.68 1.7 ;
        RECT 0.115 1.38 0.405 1.7 ;
        RECT 0.52 1.46 0.68 1.74 ;
    END
  END B1
  PIN B2
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.9672 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.855 1.38 4.145 1.7 ;
    END
  END B2
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    NETEXPR "VDD VDD!" ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 13.44 4 ;
        RECT 6.93 3.16 7.19 3.32 ;
        RECT 8.29 3.16 8.55 3.32 ;
        RECT 9.65 3.16 9.91 3.32 ;
        RECT 11.69 3.16 11.95 3.32 ;
        RECT 13.05 3.16 13.31 3.32 ;
        RECT 13.1 2.43 13.26 4 ;
        RECT 6.98 3.16 7.14 4 ;
        RECT 8.34 3.16 8.5 4 ;
        RECT 9.7 3.16 9.86 4 ;
        RECT 11.74 3.16 11.9 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    NETEXPR "VSS VSS!" ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 13.44 0.22 ;
        RECT 9.36 0.44 9.91 0.6 ;
        RECT 3.53 0.44 3.79 0.6 ;
        RECT 4.89 0.44 5.15 0.6 ;
        RECT 6.25 0.44 6.51 0.6 ;
        RECT 8.29 0.44 8.55 0.6 ;
        RECT 6.3 -0.22 6.46 0.99 ;
        RECT 3.58 -0.22 3.74 0.6 ;
        RECT 4.94 -0.22 5.1 0.6 ;
        RECT 8.34 -0.22 8.5 0.6 ;
        RECT 9.36 -0.22 9.52 0.6 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.18 2.48 12.63 2.64 ;
      RECT 7.66 0.78 13.31 0.94 ;
      RECT 0.13 0.44 3.11 0.6 ;
      RECT 2.9 0.78 5.83 0.94 ;
      RECT 2.9 0.44 3.11 0.94 ;
      RECT 0.18 2.43 0.34 3.03 ;
      RECT 0.18 0.44 0.34 0.99 ;
      RECT 1.54 2.48 1.7 3.03 ;
      RECT 2.9 0.44 3.06 0.99 ;
      RECT 2.9 2.48 3.06 3.03 ;
      RECT 4.94 2.48 5.1 3.03 ;
      RECT 6.3 2.48 6.46 3.03 ;
      RECT 7.66 2.48 7.82 3.03 ;
      RECT 9.02 2.48 9.18 3.03 ;
      RECT 11.06 2.48 11.22 3.03 ;
      RECT 12.42 2.48 12.58 3.03 ;
      RECT 7.66 0.73 7.82 0.99 ;
  END
END ilex_aoi22_4

END LIBRARY
