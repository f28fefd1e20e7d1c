# Written by ilex.lef from build/gds/ilex_nor4_4.gds
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ilex_nor4_4
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ilex_nor4_4 0 0 ;
  SIZE 8.64 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 2.055 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.235 0.78 3.87 0.94 ;
        RECT 2.235 2.14 3.805 2.3 ;
        RECT 2.285 1.46 2.785 1.62 ;
        RECT 3.58 0.7 3.87 1.02 ;
        RECT 3.595 2.48 3.855 2.64 ;
        RECT 3.595 2.14 3.805 2.64 ;
        RECT 2.285 1.46 2.445 2.3 ;
        RECT 2.625 0.78 2.785 1.62 ;
    END
  END Y
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2418 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.265 1.46 1.83 1.7 ;
        RECT 1.54 1.38 1.83 1.7 ;
        RECT 1.265 1.46 1.425 1.74 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2418 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.585 1.8 1.085 2.01 ;
        RECT 0.86 2.06 1.15 2.38 ;
        RECT 0.86 1.8 1.085 2.38 ;
        RECT 0.585 1.75 0.745 2.01 ;
    END
  END B
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2418 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 7.045 1.8 7.545 2.01 ;
        RECT 6.98 2.06 7.27 2.38 ;
        RECT 7.045 1.8 7.27 2.38 ;
        RECT 7.385 1.75 7.545 2.01 ;
    END
  END C
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2418 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 8.17 1.38 8.46 1.7 ;
    END
  END D
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    NETEXPR "VDD VDD!" ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 8.64 4 ;
        RECT 1.555 3.16 1.815 3.32 ;
        RECT 2.915 3.16 3.175 3.32 ;
        RECT 4.275 3.16 4.535 3.32 ;
        RECT 5.635 3.16 5.895 3.32 ;
        RECT 6.995 3.16 7.255 3.32 ;
        RECT 7.045 2.77 7.205 4 ;
        RECT 1.605 3.16 1.765 4 ;
        RECT 2.965 3.16 3.125 4 ;
        RECT 4.325 3.16 4.485 4 ;
        RECT 5.685 3.16 5.845 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    NETEXPR "VSS VSS!" ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 8.64 0.22 ;
        RECT 0.195 0.44 0.455 0.6 ;
        RECT 1.555 0.44 1.815 0.6 ;
        RECT 2.915 0.44 3.175 0.6 ;
        RECT 4.275 0.44 4.535 0.6 ;
        RECT 6.995 0.44 7.255 0.6 ;
        RECT 8.185 0.78 8.445 0.94 ;
        RECT 1.605 -0.22 1.765 0.99 ;
        RECT 4.325 -0.22 4.485 0.99 ;
        RECT 8.235 -0.22 8.395 0.94 ;
        RECT 0.245 -0.22 0.405 0.6 ;
        RECT 2.965 -0.22 3.125 0.6 ;
        RECT 7.045 -0.22 7.205 0.6 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.195 2.82 4.485 2.98 ;
      RECT 5.005 0.78 7.935 0.94 ;
      RECT 4.955 0.44 6.575 0.6 ;
      RECT 4.325 2.48 5.845 2.64 ;
      RECT 3.85 1.8 4.825 1.96 ;
      RECT 0.245 1.12 1.135 1.28 ;
      RECT 4.665 2.14 5.505 2.3 ;
      RECT 5.345 1.12 6.185 1.28 ;
      RECT 7.725 2.48 8.445 2.64 ;
      RECT 6.025 2.09 6.525 2.3 ;
      RECT 4.665 1.12 5.165 1.28 ;
      RECT 4.615 1.46 4.875 1.62 ;
      RECT 6.655 1.46 6.915 1.62 ;
      RECT 4.665 1.12 4.875 1.62 ;
      RECT 0.245 1.12 0.405 2.98 ;
      RECT 7.725 0.78 7.885 2.64 ;
      RECT 5.345 1.12 5.505 2.3 ;
      RECT 5.685 1.46 5.845 2.64 ;
      RECT 6.025 1.12 6.185 2.3 ;
      RECT 6.365 2.09 6.525 3.03 ;
      RECT 6.705 0.78 6.865 1.62 ;
      RECT 0.925 0.73 1.085 1.28 ;
      RECT 8.235 2.48 8.395 3.03 ;
      RECT 4.325 2.48 4.485 2.98 ;
      RECT 4.665 1.8 4.825 2.3 ;
      RECT 5.005 0.78 5.165 1.28 ;
  END
END ilex_nor4_4

END LIBRARY
