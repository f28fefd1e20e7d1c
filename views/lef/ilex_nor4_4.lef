# Written by ilex.lef from build/gds/ilex_nor4_4.gds
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ilex_nor4_4
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ilex_nor4_4 0 0 ;
  SIZE 9.6 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 2.064 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.29 0.78 3.925 0.94 ;
        RECT 2.29 2.14 3.91 2.3 ;
        RECT 2.34 1.46 2.84 1.62 ;
        RECT 3.635 0.7 3.925 1.02 ;
        RECT 2.34 1.46 2.5 2.3 ;
        RECT 2.68 0.78 2.84 1.62 ;
    END
  END Y
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2418 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 5.675 1.46 6.24 1.7 ;
        RECT 5.675 1.38 5.965 1.7 ;
        RECT 6.08 1.46 6.24 1.74 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2418 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 7.1 1.41 7.665 1.67 ;
        RECT 7.375 1.38 7.665 1.7 ;
    END
  END B
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2418 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.32 1.46 1.885 1.7 ;
        RECT 1.595 1.38 1.885 1.7 ;
        RECT 1.32 1.46 1.48 1.74 ;
    END
  END C
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2418 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.64 1.8 1.14 2.01 ;
        RECT 0.915 2.06 1.205 2.38 ;
        RECT 0.915 1.8 1.14 2.38 ;
        RECT 0.64 1.75 0.8 2.01 ;
    END
  END D
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    NETEXPR "VDD VDD!" ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 9.6 4 ;
        RECT 1.61 3.16 1.87 3.32 ;
        RECT 2.97 3.16 3.23 3.32 ;
        RECT 4.33 3.16 4.59 3.32 ;
        RECT 5.69 3.16 5.95 3.32 ;
        RECT 7.73 3.16 7.99 3.32 ;
        RECT 9.09 3.16 9.35 3.32 ;
        RECT 9.14 2.43 9.3 4 ;
        RECT 5.74 2.77 5.9 4 ;
        RECT 1.66 3.16 1.82 4 ;
        RECT 3.02 3.16 3.18 4 ;
        RECT 4.38 3.16 4.54 4 ;
        RECT 7.78 3.16 7.94 4 ;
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
        RECT 0.25 0.44 0.51 0.6 ;
        RECT 1.61 0.44 1.87 0.6 ;
        RECT 2.97 0.44 3.23 0.6 ;
        RECT 4.33 0.44 4.59 0.6 ;
        RECT 5.69 0.44 5.95 0.6 ;
        RECT 7.05 0.44 7.31 0.6 ;
        RECT 1.66 -0.22 1.82 0.99 ;
        RECT 0.3 -0.22 0.46 0.6 ;
        RECT 3.02 -0.22 3.18 0.6 ;
        RECT 4.38 -0.22 4.54 0.6 ;
        RECT 5.74 -0.22 5.9 0.6 ;
        RECT 7.1 -0.22 7.26 0.6 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 5.01 0.78 9.35 0.94 ;
      RECT 1.66 2.48 4.54 2.64 ;
      RECT 6.42 2.48 8.67 2.64 ;
      RECT 0.25 2.82 1.82 2.98 ;
      RECT 5.01 2.14 6.58 2.3 ;
      RECT 6.76 2.14 8.28 2.3 ;
      RECT 0.3 1.12 1.19 1.28 ;
      RECT 4.38 1.12 5.22 1.28 ;
      RECT 4.04 1.41 4.54 1.62 ;
      RECT 4.38 1.8 4.88 1.96 ;
      RECT 6.42 1.8 6.92 1.96 ;
      RECT 6.37 1.12 6.63 1.28 ;
      RECT 8.41 1.12 8.67 1.28 ;
      RECT 5.06 1.12 5.22 3.03 ;
      RECT 8.46 1.12 8.62 3.03 ;
      RECT 0.3 1.12 0.46 2.98 ;
      RECT 4.38 1.8 4.54 2.64 ;
      RECT 6.42 1.12 6.58 1.96 ;
      RECT 0.98 0.73 1.14 1.28 ;
      RECT 8.12 1.75 8.28 2.3 ;
      RECT 1.66 2.48 1.82 2.98 ;
      RECT 4.38 1.12 4.54 1.62 ;
      RECT 6.42 2.14 6.58 2.64 ;
      RECT 6.76 1.8 6.92 2.3 ;
      RECT 4.72 1.68 4.88 1.96 ;
      RECT 4.04 1.41 4.2 1.67 ;
  END
END ilex_nor4_4

END LIBRARY
