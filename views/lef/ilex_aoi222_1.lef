# Written by ilex.lef from build/gds/ilex_aoi222_1.gds
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ilex_aoi222_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ilex_aoi222_1 0 0 ;
  SIZE 5.28 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.2805 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.115 0.78 3.79 0.94 ;
        RECT 0.115 0.7 0.405 1.02 ;
        RECT 0.81 2.14 1.07 2.3 ;
        RECT 0.86 0.78 1.02 2.3 ;
    END
  END Y
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2418 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.855 1.38 4.145 1.7 ;
    END
  END A1
  PIN A2
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2418 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 4.535 1.38 4.825 1.7 ;
    END
  END A2
  PIN B1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2418 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.175 1.38 3.465 1.7 ;
    END
  END B1
  PIN B2
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2418 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.495 1.38 2.785 1.7 ;
    END
  END B2
  PIN C1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2418 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.115 1.41 0.68 1.67 ;
        RECT 0.115 1.38 0.405 1.7 ;
    END
  END C1
  PIN C2
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2418 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.2 1.41 1.765 1.67 ;
        RECT 1.475 1.38 1.765 1.7 ;
    END
  END C2
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    NETEXPR "VDD VDD!" ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 5.28 4 ;
        RECT 4.21 3.16 4.47 3.32 ;
        RECT 4.26 2.77 4.42 4 ;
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
        RECT 1.49 0.44 1.75 0.6 ;
        RECT 4.89 0.44 5.15 0.6 ;
        RECT 4.94 -0.22 5.1 0.99 ;
        RECT 1.54 -0.22 1.7 0.6 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 2.17 2.14 5.15 2.3 ;
      RECT 0.18 2.48 3.11 2.64 ;
      RECT 3.58 2.09 3.74 3.03 ;
      RECT 4.94 2.14 5.1 3.03 ;
      RECT 0.18 2.43 0.34 3.03 ;
      RECT 1.54 2.48 1.7 3.03 ;
      RECT 2.9 2.48 3.06 3.03 ;
  END
END ilex_aoi222_1

END LIBRARY
