# Written by ilex.lef from build/gds/ilex_oai22_2.gds
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ilex_oai22_2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ilex_oai22_2 0 0 ;
  SIZE 6.24 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 2.3712 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.63 2.48 4.44 2.64 ;
        RECT 3.04 1.12 5.12 1.28 ;
        RECT 3.655 1.04 3.945 1.36 ;
        RECT 3.67 0.78 3.93 1.36 ;
        RECT 3.04 1.12 3.2 2.64 ;
    END
  END Y
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.4836 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.035 1.46 2.245 1.62 ;
        RECT 1.955 1.38 2.245 1.7 ;
    END
  END A1
  PIN A2
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.4836 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.575 2.14 2.86 2.3 ;
        RECT 0.51 1.72 0.8 2.04 ;
        RECT 0.575 1.72 0.8 2.3 ;
        RECT 2.7 1.68 2.86 2.3 ;
    END
  END A2
  PIN B1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.4836 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 4.57 1.8 5.07 1.96 ;
        RECT 4.845 2.06 5.135 2.38 ;
        RECT 4.845 1.8 5.07 2.38 ;
    END
  END B1
  PIN B2
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.4836 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 4.23 1.46 5.665 1.62 ;
        RECT 3.38 1.8 4.39 1.96 ;
        RECT 3.38 1.75 3.945 2.01 ;
        RECT 3.655 1.72 3.945 2.04 ;
        RECT 4.23 1.46 4.39 1.96 ;
        RECT 5.505 1.41 5.665 1.67 ;
    END
  END B2
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    NETEXPR "VDD VDD!" ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 6.24 4 ;
        RECT 0.27 2.82 0.53 2.98 ;
        RECT 2.99 3.16 3.25 3.32 ;
        RECT 5.71 2.82 5.97 2.98 ;
        RECT 5.76 2.43 5.92 4 ;
        RECT 0.32 2.82 0.48 4 ;
        RECT 3.04 3.16 3.2 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    NETEXPR "VSS VSS!" ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 6.24 0.22 ;
        RECT 0.78 0.78 1.04 0.94 ;
        RECT 2.31 0.44 2.57 0.6 ;
        RECT 0.83 -0.22 0.99 0.94 ;
        RECT 2.36 -0.22 2.52 0.6 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.29 0.78 3.25 0.94 ;
      RECT 4.18 0.78 5.97 0.94 ;
      RECT 0.83 2.82 2.57 2.98 ;
      RECT 3.67 2.82 5.12 2.98 ;
      RECT 3.04 0.44 4.39 0.6 ;
      RECT 0.32 1.12 1.5 1.28 ;
      RECT 1.29 0.78 1.5 1.28 ;
      RECT 3.04 0.44 3.25 0.94 ;
      RECT 4.18 0.44 4.39 0.94 ;
      RECT 0.32 0.73 0.48 1.28 ;
      RECT 0.83 2.77 0.99 3.03 ;
  END
END ilex_oai22_2

END LIBRARY
