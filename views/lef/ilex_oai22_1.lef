# Written by ilex.lef from build/gds/ilex_oai22_1.gds
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ilex_oai22_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ilex_oai22_1 0 0 ;
  SIZE 3.36 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.0536 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.465 2.48 2.355 2.64 ;
        RECT 1.96 1.04 2.25 1.36 ;
        RECT 1.975 0.78 2.235 1.36 ;
        RECT 2.195 1.12 2.355 2.64 ;
        RECT 1.515 2.48 1.675 3.03 ;
    END
  END Y
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2418 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.11 1.72 1.4 2.04 ;
    END
  END A1
  PIN A2
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2418 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.515 1.72 0.805 2.04 ;
    END
  END A2
  PIN B1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2418 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.705 1.72 1.995 2.04 ;
    END
  END B1
  PIN B2
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2418 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.555 1.38 2.845 1.7 ;
    END
  END B2
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    NETEXPR "VDD VDD!" ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 3.36 4 ;
        RECT 0.275 2.82 0.535 2.98 ;
        RECT 2.825 2.82 3.085 2.98 ;
        RECT 0.325 2.43 0.485 4 ;
        RECT 2.875 2.43 3.035 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    NETEXPR "VSS VSS!" ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 3.36 0.22 ;
        RECT 0.785 0.78 1.045 0.94 ;
        RECT 0.835 -0.22 0.995 0.94 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.325 1.12 1.675 1.28 ;
      RECT 1.515 0.44 2.78 0.6 ;
      RECT 2.62 0.78 3.085 0.94 ;
      RECT 1.465 0.78 1.675 1.28 ;
      RECT 1.515 0.44 1.725 0.94 ;
      RECT 0.325 0.73 0.485 1.28 ;
      RECT 2.62 0.44 2.78 0.94 ;
  END
END ilex_oai22_1

END LIBRARY
