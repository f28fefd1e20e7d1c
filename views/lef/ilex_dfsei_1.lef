# Written by ilex.lef from build/gds/ilex_dfsei_1.gds
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ilex_dfsei_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ilex_dfsei_1 0 0 ;
  SIZE 28.8 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.708 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.315 0.7 0.605 1.02 ;
        RECT 0.33 2.14 0.59 2.3 ;
        RECT 0.38 0.7 0.54 3.03 ;
    END
  END Q
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 1.1024 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 7.795 1.46 8.36 1.7 ;
        RECT 7.795 1.38 8.085 1.7 ;
        RECT 8.2 1.46 8.36 1.74 ;
    END
  END CLK
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 2.2878 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 12.895 1.72 13.46 2.04 ;
        RECT 13.25 2.48 13.51 2.64 ;
        RECT 13.3 0.73 13.46 2.64 ;
    END
  END D
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    NETEXPR "VDD VDD!" ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 28.8 4 ;
        RECT 1.01 3.16 1.27 3.32 ;
        RECT 4.41 3.16 4.67 3.32 ;
        RECT 25.49 3.16 25.75 3.32 ;
        RECT 28.21 3.16 28.47 3.32 ;
        RECT 28.26 2.43 28.42 4 ;
        RECT 7.86 3.11 8.02 4 ;
        RECT 17.38 3.11 17.54 4 ;
        RECT 1.06 3.16 1.22 4 ;
        RECT 4.46 3.16 4.62 4 ;
        RECT 25.54 3.16 25.7 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    NETEXPR "VSS VSS!" ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 28.8 0.22 ;
        RECT 1.01 0.44 1.27 0.6 ;
        RECT 4.41 0.44 4.67 0.6 ;
        RECT 7.81 0.44 8.07 0.6 ;
        RECT 17.33 0.44 17.59 0.6 ;
        RECT 25.49 0.44 25.75 0.6 ;
        RECT 28.21 0.44 28.47 0.6 ;
        RECT 1.06 -0.22 1.22 0.6 ;
        RECT 4.46 -0.22 4.62 0.6 ;
        RECT 7.86 -0.22 8.02 0.6 ;
        RECT 17.38 -0.22 17.54 0.6 ;
        RECT 25.54 -0.22 25.7 0.6 ;
        RECT 28.26 -0.22 28.42 0.6 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 8.54 3.16 16.23 3.32 ;
      RECT 20.73 2.82 27.11 2.98 ;
      RECT 2.37 2.82 7.405 2.98 ;
      RECT 1.74 0.78 6.71 0.94 ;
      RECT 8.49 0.44 12.78 0.6 ;
      RECT 20.73 0.44 25.02 0.6 ;
      RECT 18.4 3.16 21.67 3.32 ;
      RECT 16.36 2.48 19.58 2.64 ;
      RECT 24.86 2.48 28.08 2.64 ;
      RECT 11.89 2.82 14.82 2.98 ;
      RECT 9.155 2.48 11.47 2.64 ;
      RECT 14.66 0.44 16.91 0.6 ;
      RECT 18.06 0.44 20.31 0.6 ;
      RECT 24.86 0.78 27.11 0.94 ;
      RECT 3.05 2.14 4.96 2.3 ;
      RECT 4.12 1.46 5.98 1.62 ;
      RECT 8.88 1.46 10.74 1.62 ;
      RECT 23.84 1.12 25.7 1.28 ;
      RECT 18.69 0.78 20.26 0.94 ;
      RECT 13.64 1.8 15.16 1.96 ;
      RECT 20.1 2.48 21.62 2.64 ;
      RECT 22.075 2.14 23.32 2.3 ;
      RECT 22.77 0.78 24 0.94 ;
      RECT 13.64 1.46 14.82 1.62 ;
      RECT 17.04 1.12 18.22 1.28 ;
      RECT 20.1 1.8 21.28 1.96 ;
      RECT 26.22 1.8 27.4 1.96 ;
      RECT 22.77 2.48 23.66 2.64 ;
      RECT 25.54 2.14 26.43 2.3 ;
      RECT 7.18 2.14 8.02 2.3 ;
      RECT 7.86 2.48 8.7 2.64 ;
      RECT 13.64 1.8 14.205 2.3 ;
      RECT 23.5 2.06 24.065 2.38 ;
      RECT 19.355 1.41 19.92 1.67 ;
      RECT 12.28 1.12 12.845 1.36 ;
      RECT 17.995 1.72 18.56 1.96 ;
      RECT 20.1 1.04 20.665 1.28 ;
      RECT 23.5 1.8 24 2.38 ;
      RECT 2.76 1.46 3.26 1.74 ;
      RECT 5.82 1.68 6.32 1.96 ;
      RECT 1.4 1.41 1.9 1.62 ;
      RECT 25.2 1.8 25.7 2.01 ;
      RECT 6.84 1.8 7.34 1.96 ;
      RECT 10.92 1.12 11.42 1.28 ;
      RECT 24.52 2.14 25.02 2.3 ;
      RECT 25.54 1.46 26.04 1.62 ;
      RECT 10.175 1.46 10.465 2.04 ;
      RECT 13.915 1.8 14.205 2.38 ;
      RECT 7.115 2.74 7.405 3.06 ;
      RECT 9.155 2.4 9.445 2.72 ;
      RECT 12.555 1.04 12.845 1.36 ;
      RECT 14.595 2.4 14.885 2.72 ;
      RECT 15.275 2.4 15.565 2.72 ;
      RECT 17.995 1.72 18.285 2.04 ;
      RECT 19.355 1.38 19.645 1.7 ;
      RECT 19.355 2.06 19.645 2.38 ;
      RECT 20.375 1.04 20.665 1.36 ;
      RECT 22.075 2.06 22.365 2.38 ;
      RECT 24.455 1.72 24.745 2.04 ;
      RECT 2.37 1.12 2.63 1.28 ;
      RECT 3.05 1.12 3.31 1.28 ;
      RECT 4.75 1.8 5.01 1.96 ;
      RECT 5.77 1.12 6.03 1.28 ;
      RECT 5.77 2.14 6.03 2.3 ;
      RECT 6.45 2.14 6.71 2.3 ;
      RECT 8.49 2.14 8.75 2.3 ;
      RECT 9.85 1.12 10.11 1.28 ;
      RECT 11.21 0.78 11.47 0.94 ;
      RECT 11.89 0.78 12.15 0.94 ;
      RECT 15.29 0.78 15.55 0.94 ;
      RECT 15.97 0.78 16.23 0.94 ;
      RECT 18.69 2.14 18.95 2.3 ;
      RECT 21.41 0.78 21.67 0.94 ;
      RECT 26.17 1.12 26.43 1.28 ;
      RECT 14.595 2.4 14.82 2.98 ;
      RECT 19.355 2.06 19.58 2.64 ;
      RECT 24.52 1.72 24.745 2.3 ;
      RECT 3.05 1.12 3.26 1.74 ;
      RECT 5.82 1.68 6.03 2.3 ;
      RECT 4.75 1.8 4.96 2.3 ;
      RECT 5.77 1.12 5.98 1.62 ;
      RECT 11.21 0.78 11.42 1.28 ;
      RECT 26.22 1.8 26.43 2.3 ;
      RECT 16.02 0.78 16.18 3.32 ;
      RECT 11.94 0.78 12.1 2.98 ;
      RECT 16.7 0.44 16.86 2.64 ;
      RECT 15.34 0.78 15.5 2.72 ;
      RECT 2.42 1.12 2.58 2.98 ;
      RECT 8.54 0.44 8.7 2.3 ;
      RECT 21.46 0.78 21.62 2.64 ;
      RECT 23.84 0.78 24 2.38 ;
      RECT 6.5 0.78 6.66 2.3 ;
      RECT 10.92 1.12 11.08 2.64 ;
      RECT 18.74 0.78 18.9 2.3 ;
      RECT 3.1 1.12 3.26 2.3 ;
      RECT 5.82 1.12 5.98 2.3 ;
      RECT 14.66 0.44 14.82 1.62 ;
      RECT 26.22 1.12 26.38 2.3 ;
      RECT 12.62 0.44 12.78 1.36 ;
      RECT 27.92 1.75 28.08 2.64 ;
      RECT 1.74 0.78 1.9 1.62 ;
      RECT 8.54 2.48 8.7 3.32 ;
      RECT 9.9 0.44 10.06 1.28 ;
      RECT 18.06 0.44 18.22 1.28 ;
      RECT 20.1 2.48 20.26 3.32 ;
      RECT 23.5 1.8 23.66 2.64 ;
      RECT 15 1.41 15.16 1.96 ;
      RECT 17.04 1.12 17.2 1.67 ;
      RECT 3.44 2.48 3.6 2.98 ;
      RECT 7.18 1.8 7.34 2.3 ;
      RECT 7.86 2.14 8.02 2.64 ;
      RECT 12.28 1.12 12.44 1.62 ;
      RECT 18.4 2.82 18.56 3.32 ;
      RECT 20.1 0.78 20.26 1.28 ;
      RECT 23.16 1.8 23.32 2.3 ;
      RECT 24.86 0.44 25.02 0.94 ;
      RECT 24.86 2.14 25.02 2.64 ;
      RECT 25.54 1.12 25.7 1.62 ;
      RECT 25.54 1.8 25.7 2.3 ;
      RECT 5.48 0.66 5.64 0.94 ;
      RECT 6.84 1.68 7 1.96 ;
      RECT 10.58 1.34 10.74 1.62 ;
      RECT 13.64 1.34 13.8 1.62 ;
      RECT 16.36 2.48 16.52 2.76 ;
      RECT 18.4 1.68 18.56 1.96 ;
      RECT 21.12 1.8 21.28 2.08 ;
      RECT 25.88 1.46 26.04 1.74 ;
      RECT 1.4 1.41 1.56 1.67 ;
      RECT 4.12 1.41 4.28 1.67 ;
      RECT 8.88 1.41 9.04 1.67 ;
      RECT 20.1 1.75 20.26 2.01 ;
      RECT 25.2 1.75 25.36 2.01 ;
      RECT 27.24 1.75 27.4 2.01 ;
    LAYER Via1 ;
      RECT 7.165 2.805 7.355 2.995 ;
      RECT 9.205 2.465 9.395 2.655 ;
      RECT 10.225 1.785 10.415 1.975 ;
      RECT 12.605 1.105 12.795 1.295 ;
      RECT 13.965 2.125 14.155 2.315 ;
      RECT 14.645 2.465 14.835 2.655 ;
      RECT 15.325 2.465 15.515 2.655 ;
      RECT 18.045 1.785 18.235 1.975 ;
      RECT 19.405 1.445 19.595 1.635 ;
      RECT 19.405 2.125 19.595 2.315 ;
      RECT 20.425 1.105 20.615 1.295 ;
      RECT 22.125 2.125 22.315 2.315 ;
      RECT 23.825 2.125 24.015 2.315 ;
      RECT 24.505 1.785 24.695 1.975 ;
    LAYER Metal2 ;
      RECT 15.32 2.8 23 3 ;
      RECT 12.555 1.1 19.6 1.3 ;
      RECT 20.42 1.44 24.7 1.64 ;
      RECT 14.64 1.78 18.285 1.98 ;
      RECT 19.355 2.12 22.365 2.32 ;
      RECT 7.115 2.8 9.4 3 ;
      RECT 10.175 1.78 12.46 1.98 ;
      RECT 12.26 2.8 13.82 3 ;
      RECT 23.14 2.12 24.065 2.32 ;
      RECT 13.62 2.12 14.205 2.365 ;
      RECT 22.8 2.46 23.34 2.66 ;
      RECT 7.115 2.755 7.405 3.045 ;
      RECT 9.155 2.415 9.445 2.705 ;
      RECT 10.175 1.735 10.465 2.025 ;
      RECT 12.555 1.055 12.845 1.345 ;
      RECT 13.915 2.075 14.205 2.365 ;
      RECT 14.595 2.415 14.885 2.705 ;
      RECT 15.275 2.415 15.565 2.705 ;
      RECT 17.995 1.735 18.285 2.025 ;
      RECT 19.355 1.395 19.645 1.685 ;
      RECT 19.355 2.075 19.645 2.365 ;
      RECT 20.375 1.055 20.665 1.345 ;
      RECT 22.075 2.075 22.365 2.365 ;
      RECT 23.775 2.075 24.065 2.365 ;
      RECT 24.455 1.735 24.745 2.025 ;
      RECT 9.155 2.415 9.4 3 ;
      RECT 15.32 2.415 15.565 3 ;
      RECT 19.355 1.1 19.6 1.685 ;
      RECT 20.42 1.055 20.665 1.64 ;
      RECT 24.455 1.44 24.7 2.025 ;
      RECT 12.26 1.78 12.46 3 ;
      RECT 14.64 1.78 14.84 2.705 ;
      RECT 13.62 2.12 13.82 3 ;
      RECT 22.8 2.46 23 3 ;
      RECT 23.14 2.12 23.34 2.66 ;
  END
END ilex_dfsei_1

END LIBRARY
