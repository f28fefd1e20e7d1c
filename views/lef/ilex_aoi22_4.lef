# Written by ilex.lef from build/gds/ilex_aoi22_4.gds
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ilex_aoi22_4
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ilex_aoi22_4 0 0 ;
  SIZE 9.6 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 3.5332 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.34 1.12 5.39 1.28 ;
        RECT 6.25 2.48 8.84 2.64 ;
        RECT 4.635 2.14 6.41 2.3 ;
        RECT 5.91 1.12 7.26 1.28 ;
        RECT 5.23 0.78 6.12 0.94 ;
        RECT 3.295 1.04 3.585 1.36 ;
        RECT 3.31 0.78 3.57 1.36 ;
        RECT 2.29 0.78 2.55 0.94 ;
        RECT 7.05 0.78 7.31 0.94 ;
        RECT 2.34 0.78 2.55 1.28 ;
        RECT 5.91 0.78 6.12 1.28 ;
        RECT 7.05 0.78 7.26 1.28 ;
        RECT 4.635 1.12 4.795 2.3 ;
        RECT 5.23 0.78 5.39 1.28 ;
        RECT 6.25 2.14 6.41 2.64 ;
    END
  END Y
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.9672 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.065 1.46 2.295 1.62 ;
        RECT 1 1.72 1.29 2.04 ;
        RECT 1.065 1.46 1.29 2.04 ;
    END
  END A1
  PIN A2
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.9672 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.49 1.72 0.78 2.04 ;
    END
  END A2
  PIN B1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.9672 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 7.305 1.8 8.6 1.96 ;
        RECT 8.31 1.72 8.6 2.04 ;
    END
  END B1
  PIN B2
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.9672 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 5.06 1.8 7.07 1.96 ;
        RECT 6.845 1.46 8.075 1.62 ;
        RECT 6.78 1.72 7.07 2.04 ;
        RECT 6.845 1.46 7.07 2.04 ;
        RECT 5.06 1.68 5.22 1.96 ;
    END
  END B2
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    NETEXPR "VDD VDD!" ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 9.6 4 ;
        RECT 0.76 2.82 1.02 2.98 ;
        RECT 1.78 2.82 2.04 2.98 ;
        RECT 2.8 2.82 3.06 2.98 ;
        RECT 3.82 2.82 4.08 2.98 ;
        RECT 0.81 2.82 0.97 4 ;
        RECT 1.83 2.82 1.99 4 ;
        RECT 2.85 2.82 3.01 4 ;
        RECT 3.87 2.82 4.03 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    NETEXPR "VSS VSS!" ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 9.6 0.22 ;
        RECT 0.25 0.78 0.51 0.94 ;
        RECT 1.27 0.78 1.53 0.94 ;
        RECT 4.33 0.78 4.59 0.94 ;
        RECT 8.07 0.78 8.33 0.94 ;
        RECT 9.09 0.78 9.35 0.94 ;
        RECT 0.3 -0.22 0.46 0.94 ;
        RECT 1.32 -0.22 1.48 0.94 ;
        RECT 4.38 -0.22 4.54 0.94 ;
        RECT 8.12 -0.22 8.28 0.94 ;
        RECT 9.14 -0.22 9.3 0.94 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.3 2.48 6.07 2.64 ;
      RECT 5.86 2.82 9.35 2.98 ;
      RECT 1.525 1.8 4.285 1.96 ;
      RECT 5.18 0.44 7.77 0.6 ;
      RECT 1.83 0.44 4.03 0.6 ;
      RECT 0.81 1.12 1.99 1.28 ;
      RECT 7.61 1.12 8.79 1.28 ;
      RECT 2.8 0.44 3.06 0.94 ;
      RECT 6.54 0.44 6.8 0.94 ;
      RECT 0.76 0.78 1.02 0.94 ;
      RECT 3.82 0.78 4.08 0.94 ;
      RECT 8.58 0.78 8.84 0.94 ;
      RECT 0.81 0.78 1.02 1.28 ;
      RECT 1.78 0.78 1.99 1.28 ;
      RECT 1.83 0.44 2.04 0.94 ;
      RECT 3.82 0.44 4.03 0.94 ;
      RECT 5.86 2.48 6.07 2.98 ;
      RECT 7.56 0.44 7.77 0.94 ;
      RECT 7.61 0.78 7.82 1.28 ;
      RECT 8.58 0.78 8.79 1.28 ;
      RECT 0.3 2.43 0.46 3.03 ;
      RECT 1.32 2.48 1.48 3.03 ;
      RECT 2.34 2.48 2.5 3.03 ;
      RECT 3.36 2.48 3.52 3.03 ;
      RECT 4.38 2.48 4.54 3.03 ;
      RECT 9.14 2.43 9.3 2.98 ;
      RECT 4.125 1.75 4.285 2.01 ;
  END
END ilex_aoi22_4

END LIBRARY
