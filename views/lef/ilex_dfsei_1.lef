# Written by ilex.lef from build/gds/ilex_dfsei_1.gds
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ilex_dfsei_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ilex_dfsei_1 0 0 ;
  SIZE 25.44 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.876 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 25.005 0.7 25.295 1.02 ;
        RECT 25.02 2.14 25.28 2.3 ;
        RECT 25.07 0.7 25.23 3.03 ;
    END
  END Q
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 1.1492 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 12.62 3.16 18.17 3.32 ;
        RECT 10.58 1.46 11.93 1.62 ;
        RECT 10.58 2.48 11.93 2.64 ;
        RECT 11.77 2.82 12.78 2.98 ;
        RECT 10.24 1.75 10.74 2.3 ;
        RECT 14.49 1.8 14.99 1.96 ;
        RECT 10.345 1.75 10.74 2.38 ;
        RECT 14.83 1.8 14.99 3.32 ;
        RECT 10.58 1.46 10.74 2.64 ;
        RECT 11.77 2.48 11.93 2.98 ;
        RECT 12.62 2.82 12.78 3.32 ;
    END
  END CLK
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.8246 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 14.15 1.12 14.99 1.28 ;
        RECT 14.15 2.14 14.65 2.3 ;
        RECT 14.595 1.07 14.99 1.33 ;
        RECT 14.595 1.04 14.885 1.36 ;
        RECT 14.15 1.12 14.31 2.3 ;
        RECT 14.49 2.14 14.65 2.69 ;
    END
  END D
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    NETEXPR "VDD VDD!" ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 25.44 4 ;
        RECT 0.16 3.16 0.42 3.32 ;
        RECT 5.43 3.16 5.69 3.32 ;
        RECT 10.53 3.16 10.79 3.32 ;
        RECT 18.3 2.82 18.56 2.98 ;
        RECT 21.85 2.82 22.11 2.98 ;
        RECT 24.34 3.16 24.6 3.32 ;
        RECT 0.21 2.43 0.37 4 ;
        RECT 18.35 2.43 18.51 4 ;
        RECT 21.9 2.82 22.06 4 ;
        RECT 2.93 3.11 3.09 4 ;
        RECT 5.48 3.16 5.64 4 ;
        RECT 10.58 3.16 10.74 4 ;
        RECT 24.39 3.16 24.55 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    NETEXPR "VSS VSS!" ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 25.44 0.22 ;
        RECT 10.53 1.12 11.93 1.28 ;
        RECT 16.87 1.12 18.22 1.28 ;
        RECT 11.77 0.78 12.61 0.94 ;
        RECT 23.83 0.7 24.12 1.02 ;
        RECT 4.24 0.44 4.5 0.6 ;
        RECT 5.43 0.44 5.69 0.6 ;
        RECT 24.34 0.44 24.6 0.6 ;
        RECT 16.87 -0.22 17.03 1.28 ;
        RECT 23.895 -0.22 24.055 1.02 ;
        RECT 24.39 -0.22 24.55 0.99 ;
        RECT 12.45 -0.22 12.61 0.94 ;
        RECT 4.29 -0.22 4.45 0.6 ;
        RECT 5.48 -0.22 5.64 0.6 ;
        RECT 11.77 0.78 11.93 1.28 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 17.66 0.44 23.61 0.6 ;
      RECT 17.22 0.78 23.1 0.94 ;
      RECT 6.16 0.44 11.98 0.6 ;
      RECT 4.24 2.82 9.04 2.98 ;
      RECT 0.55 1.8 4.515 1.96 ;
      RECT 2.88 0.78 6.32 0.94 ;
      RECT 6.16 1.12 9.275 1.28 ;
      RECT 3.61 2.48 6.37 2.64 ;
      RECT 21.33 2.48 24.055 2.64 ;
      RECT 13.13 0.44 15.72 0.6 ;
      RECT 16.53 1.46 18.85 1.62 ;
      RECT 9.22 2.82 11.47 2.98 ;
      RECT 7.18 2.48 9.38 2.64 ;
      RECT 3.27 1.12 5.01 1.28 ;
      RECT 16.19 2.14 17.885 2.3 ;
      RECT 1.86 1.46 3.48 1.62 ;
      RECT 0.89 2.48 2.46 2.64 ;
      RECT 1.52 2.14 3.09 2.3 ;
      RECT 9.9 0.78 11.47 0.94 ;
      RECT 23.4 1.46 24.89 1.62 ;
      RECT 12.45 1.8 13.8 1.96 ;
      RECT 18.965 2.82 20.26 2.98 ;
      RECT 4.8 1.46 5.98 1.62 ;
      RECT 5.14 1.8 6.32 1.96 ;
      RECT 8.54 1.8 9.72 1.96 ;
      RECT 21.765 1.8 22.71 1.96 ;
      RECT 11.72 2.14 12.61 2.3 ;
      RECT 23.74 2.82 24.55 2.98 ;
      RECT 11.125 1.8 11.93 1.96 ;
      RECT 20.695 2.82 21.49 2.98 ;
      RECT 21.33 1.12 22.11 1.28 ;
      RECT 19.03 1.8 19.7 1.96 ;
      RECT 12.74 2.48 13.355 2.64 ;
      RECT 3.95 1.75 4.515 2.01 ;
      RECT 6.5 1.72 7.065 1.96 ;
      RECT 7.52 2.14 8.07 2.3 ;
      RECT 22.55 2.14 23.1 2.3 ;
      RECT 15.17 0.44 15.67 0.99 ;
      RECT 15.17 2.43 15.67 2.64 ;
      RECT 6.84 2.14 7.34 2.3 ;
      RECT 16.19 1.12 16.69 1.28 ;
      RECT 23.895 1.8 24.345 1.96 ;
      RECT 19.03 1.38 19.425 1.96 ;
      RECT 9.325 1.72 9.72 2.04 ;
      RECT 21.33 3.16 21.71 3.32 ;
      RECT 13.64 2.09 13.97 2.69 ;
      RECT 9.39 1.72 9.72 2.3 ;
      RECT 22.55 2.48 22.845 2.98 ;
      RECT 13.505 1.46 13.8 1.62 ;
      RECT 23.605 3.16 23.9 3.32 ;
      RECT 2.865 2.4 3.155 2.72 ;
      RECT 4.225 1.72 4.515 2.04 ;
      RECT 6.775 1.72 7.065 2.04 ;
      RECT 8.985 1.04 9.275 1.36 ;
      RECT 13.065 0.7 13.355 1.02 ;
      RECT 13.065 2.4 13.355 2.72 ;
      RECT 13.575 1.04 13.865 1.36 ;
      RECT 13.575 2.4 13.865 2.72 ;
      RECT 15.615 1.72 15.905 2.04 ;
      RECT 17.595 2.06 17.885 2.38 ;
      RECT 18.965 2.74 19.255 3.06 ;
      RECT 20.695 2.74 20.985 3.06 ;
      RECT 21.265 1.38 21.555 1.7 ;
      RECT 21.265 2.06 21.555 2.38 ;
      RECT 24.325 2.4 24.615 2.72 ;
      RECT 4.75 2.14 5.01 2.3 ;
      RECT 8.83 3.16 9.09 3.32 ;
      RECT 12.4 1.12 12.66 1.28 ;
      RECT 18.98 1.12 19.24 1.28 ;
      RECT 18.98 2.14 19.24 2.3 ;
      RECT 20 1.12 20.26 1.28 ;
      RECT 20.71 1.12 20.97 1.28 ;
      RECT 23.35 2.14 23.61 2.3 ;
      RECT 2.865 2.14 3.09 2.72 ;
      RECT 6.84 1.72 7.065 2.3 ;
      RECT 13.13 0.44 13.355 1.02 ;
      RECT 13.575 1.04 13.8 1.62 ;
      RECT 21.33 1.12 21.555 1.7 ;
      RECT 21.33 2.06 21.555 2.64 ;
      RECT 24.325 2.4 24.55 2.98 ;
      RECT 19.03 1.12 19.24 2.3 ;
      RECT 3.27 1.12 3.48 1.62 ;
      RECT 4.8 1.12 5.01 1.62 ;
      RECT 8.83 2.82 9.04 3.32 ;
      RECT 11.72 1.8 11.93 2.3 ;
      RECT 9.9 0.78 10.06 2.98 ;
      RECT 15.17 0.44 15.33 2.64 ;
      RECT 20.76 1.12 20.92 3.06 ;
      RECT 20.05 1.12 20.21 2.98 ;
      RECT 23.4 0.44 23.56 2.3 ;
      RECT 22.55 0.78 22.71 2.3 ;
      RECT 9.56 1.07 9.72 2.35 ;
      RECT 4.8 1.12 4.96 2.3 ;
      RECT 7.52 1.12 7.68 2.3 ;
      RECT 12.45 1.12 12.61 2.3 ;
      RECT 16.19 1.12 16.35 2.3 ;
      RECT 13.64 1.8 13.8 2.72 ;
      RECT 6.16 1.12 6.32 1.96 ;
      RECT 23.895 1.8 24.055 2.64 ;
      RECT 0.89 2.43 1.05 3.03 ;
      RECT 3.61 2.43 3.77 3.03 ;
      RECT 2.25 2.48 2.41 3.03 ;
      RECT 16.53 0.73 16.69 1.28 ;
      RECT 6.16 0.44 6.32 0.94 ;
      RECT 7.18 2.14 7.34 2.64 ;
      RECT 9.22 2.48 9.38 2.98 ;
      RECT 17.22 0.44 17.38 0.94 ;
      RECT 21.33 2.82 21.49 3.32 ;
      RECT 23.74 2.82 23.9 3.32 ;
      RECT 6.5 1.68 6.66 1.96 ;
      RECT 18.69 1.46 18.85 1.74 ;
      RECT 19.54 1.8 19.7 2.08 ;
      RECT 0.55 1.75 0.71 2.01 ;
      RECT 15.51 2.43 15.67 2.69 ;
      RECT 24.73 1.41 24.89 1.67 ;
    LAYER Via1 ;
      RECT 2.915 2.465 3.105 2.655 ;
      RECT 4.275 1.785 4.465 1.975 ;
      RECT 6.825 1.785 7.015 1.975 ;
      RECT 9.035 1.105 9.225 1.295 ;
      RECT 9.375 1.785 9.565 1.975 ;
      RECT 13.115 0.765 13.305 0.955 ;
      RECT 13.115 2.465 13.305 2.655 ;
      RECT 13.625 1.105 13.815 1.295 ;
      RECT 13.625 2.465 13.815 2.655 ;
      RECT 15.665 1.785 15.855 1.975 ;
      RECT 17.645 2.125 17.835 2.315 ;
      RECT 19.015 2.805 19.205 2.995 ;
      RECT 19.185 1.445 19.375 1.635 ;
      RECT 20.745 2.805 20.935 2.995 ;
      RECT 21.315 1.445 21.505 1.635 ;
      RECT 21.315 2.125 21.505 2.315 ;
      RECT 23.88 0.765 24.07 0.955 ;
      RECT 24.375 2.465 24.565 2.655 ;
    LAYER Metal2 ;
      RECT 2.865 2.46 9.57 2.66 ;
      RECT 14.13 0.42 19.21 0.62 ;
      RECT 11.24 1.78 15.905 1.98 ;
      RECT 9.03 0.76 13.355 0.96 ;
      RECT 17.595 2.12 21.555 2.32 ;
      RECT 13.575 2.46 17.4 2.66 ;
      RECT 9.37 2.8 12.97 3 ;
      RECT 4.225 1.78 7.065 1.98 ;
      RECT 21.88 2.46 24.615 2.66 ;
      RECT 21.88 0.76 24.12 0.96 ;
      RECT 17.2 2.8 19.255 3 ;
      RECT 9.54 1.44 11.44 1.64 ;
      RECT 20.695 2.8 22.08 3 ;
      RECT 21.31 1.1 22.08 1.3 ;
      RECT 13.575 1.1 14.33 1.3 ;
      RECT 12.77 2.46 13.355 2.705 ;
      RECT 2.865 2.415 3.155 2.705 ;
      RECT 4.225 1.735 4.515 2.025 ;
      RECT 6.775 1.735 7.065 2.025 ;
      RECT 8.985 1.055 9.275 1.345 ;
      RECT 9.325 1.735 9.615 2.025 ;
      RECT 13.065 0.715 13.355 1.005 ;
      RECT 13.065 2.415 13.355 2.705 ;
      RECT 13.575 1.055 13.865 1.345 ;
      RECT 13.575 2.415 13.865 2.705 ;
      RECT 15.615 1.735 15.905 2.025 ;
      RECT 17.595 2.075 17.885 2.365 ;
      RECT 18.965 2.755 19.255 3.045 ;
      RECT 19.135 1.395 19.425 1.685 ;
      RECT 20.695 2.755 20.985 3.045 ;
      RECT 21.265 1.395 21.555 1.685 ;
      RECT 21.265 2.075 21.555 2.365 ;
      RECT 23.83 0.715 24.12 1.005 ;
      RECT 24.325 2.415 24.615 2.705 ;
      RECT 9.03 0.76 9.275 1.345 ;
      RECT 21.31 1.1 21.555 1.685 ;
      RECT 19.01 0.42 19.21 1.64 ;
      RECT 14.13 0.42 14.33 1.3 ;
      RECT 9.37 2.46 9.57 3 ;
      RECT 9.54 1.44 9.74 1.98 ;
      RECT 11.24 1.44 11.44 1.98 ;
      RECT 12.77 2.46 12.97 3 ;
      RECT 17.2 2.46 17.4 3 ;
      RECT 21.88 0.76 22.08 1.3 ;
      RECT 21.88 2.46 22.08 3 ;
  END
END ilex_dfsei_1

END LIBRARY
