# Written by ilex.lef from build/gds/ilex_aoi222_1.gds
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ilex_aoi222_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ilex_aoi222_1 0 0 ;
  SIZE 4.32 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.9584 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.825 0.78 3.055 0.94 ;
        RECT 0.805 1.12 1.985 1.28 ;
        RECT 0.23 0.78 0.965 0.94 ;
        RECT 0.755 2.48 1.475 2.64 ;
        RECT 1.315 1.8 1.73 1.96 ;
        RECT 0.23 0.7 0.52 1.02 ;
        RECT 1.315 1.8 1.475 2.64 ;
        RECT 1.57 1.12 1.73 1.96 ;
        RECT 0.805 0.78 0.965 1.28 ;
        RECT 1.825 0.78 1.985 1.28 ;
    END
  END Y
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2418 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.035 1.38 3.325 1.7 ;
    END
  END A1
  PIN A2
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2418 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.545 1.38 3.835 1.7 ;
    END
  END A2
  PIN B1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2418 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.525 1.38 2.815 1.7 ;
    END
  END B1
  PIN B2
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2418 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.015 1.72 2.305 2.04 ;
    END
  END B2
  PIN C1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2418 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.23 1.38 0.52 1.7 ;
    END
  END C1
  PIN C2
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2418 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.805 1.46 1.27 1.62 ;
        RECT 0.74 1.72 1.03 2.04 ;
        RECT 0.805 1.46 1.03 2.04 ;
    END
  END C2
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    NETEXPR "VDD VDD!" ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 4.32 4 ;
        RECT 3.305 2.82 3.565 2.98 ;
        RECT 3.355 2.82 3.515 4 ;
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
        RECT 1.265 0.78 1.525 0.94 ;
        RECT 3.815 0.78 4.075 0.94 ;
        RECT 1.315 -0.22 1.475 0.94 ;
        RECT 3.865 -0.22 4.025 0.94 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.775 2.48 4.075 2.64 ;
      RECT 0.295 2.82 2.545 2.98 ;
      RECT 0.295 2.43 0.455 3.03 ;
      RECT 2.845 2.43 3.005 3.03 ;
      RECT 3.865 2.48 4.025 3.03 ;
  END
END ilex_aoi222_1

END LIBRARY
