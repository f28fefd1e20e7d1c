# Written by ilex.lef from build/gds/ilex_dfsei_1.gds
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ilex_dfsei_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ilex_dfsei_1 0 0 ;
  SIZE 29.28 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.7575 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.215 0.7 0.505 1.02 ;
        RECT 0.23 2.14 0.49 2.3 ;
        RECT 0.28 0.7 0.44 3.03 ;
    END
  END Q
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 1.1492 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 8.1 0.44 10.3 0.6 ;
        RECT 7.695 1.04 8.26 1.36 ;
        RECT 7.76 1.04 8.26 1.62 ;
        RECT 10.48 1.68 10.98 1.96 ;
        RECT 10.14 0.78 10.64 0.94 ;
        RECT 10.415 1.38 10.705 1.7 ;
        RECT 8.1 0.44 8.26 1.74 ;
        RECT 10.48 0.78 10.64 1.96 ;
        RECT 10.14 0.44 10.3 0.94 ;
    END
  END CLK
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 2.5272 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 11.095 2.4 11.385 2.72 ;
        RECT 11.11 2.14 11.37 2.72 ;
        RECT 11.16 0.73 11.32 2.72 ;
    END
  END D
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    NETEXPR "VDD VDD!" ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 29.28 4 ;
        RECT 0.91 3.16 1.17 3.32 ;
        RECT 4.31 2.82 4.57 2.98 ;
        RECT 7.71 3.16 7.97 3.32 ;
        RECT 14.51 3.16 14.77 3.32 ;
        RECT 22.67 3.16 22.93 3.32 ;
        RECT 24.03 3.16 24.29 3.32 ;
        RECT 27.43 3.16 27.69 3.32 ;
        RECT 28.79 3.16 29.05 3.32 ;
        RECT 28.84 2.43 29 4 ;
        RECT 27.48 2.77 27.64 4 ;
        RECT 4.36 2.82 4.52 4 ;
        RECT 0.96 3.16 1.12 4 ;
        RECT 7.76 3.16 7.92 4 ;
        RECT 14.56 3.16 14.72 4 ;
        RECT 22.72 3.16 22.88 4 ;
        RECT 24.08 3.16 24.24 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    NETEXPR "VSS VSS!" ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 29.28 0.22 ;
        RECT 0.91 0.44 1.17 0.6 ;
        RECT 4.31 0.44 4.57 0.6 ;
        RECT 14.51 0.44 14.77 0.6 ;
        RECT 23.35 0.44 23.61 0.6 ;
        RECT 28.11 0.44 28.37 0.6 ;
        RECT 28.16 -0.22 28.32 0.99 ;
        RECT 7.76 -0.22 7.92 0.65 ;
        RECT 0.96 -0.22 1.12 0.6 ;
        RECT 4.36 -0.22 4.52 0.6 ;
        RECT 14.56 -0.22 14.72 0.6 ;
        RECT 23.4 -0.22 23.56 0.6 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 15.87 3.16 22.2 3.32 ;
      RECT 17.23 0.44 22.88 0.6 ;
      RECT 2.32 2.48 7.92 2.64 ;
      RECT 13.54 0.78 18.8 0.94 ;
      RECT 1.98 0.78 6.56 0.94 ;
      RECT 9.75 3.16 14.04 3.32 ;
      RECT 22.04 2.82 26.33 2.98 ;
      RECT 13.88 2.82 18.12 2.98 ;
      RECT 18.59 2.82 21.57 2.98 ;
      RECT 20.63 2.48 23.61 2.64 ;
      RECT 22.72 0.78 25.65 0.94 ;
      RECT 25.44 2.14 28.37 2.3 ;
      RECT 21.7 1.46 24.58 1.62 ;
      RECT 2.66 2.14 4.86 2.3 ;
      RECT 4.99 3.16 6.95 3.32 ;
      RECT 26.395 1.46 27.98 1.62 ;
      RECT 7.76 2.82 9.33 2.98 ;
      RECT 11.84 2.48 13.41 2.64 ;
      RECT 15.24 1.46 16.76 1.62 ;
      RECT 19.66 0.78 21.18 0.94 ;
      RECT 2.27 0.44 3.55 0.6 ;
      RECT 19.935 2.14 21.18 2.3 ;
      RECT 5.67 0.44 6.9 0.6 ;
      RECT 24.76 1.46 25.94 1.62 ;
      RECT 16.6 2.14 17.505 2.3 ;
      RECT 20.955 1.12 21.86 1.28 ;
      RECT 1.93 1.8 2.82 1.96 ;
      RECT 24.08 2.14 24.97 2.3 ;
      RECT 6.74 0.7 7.305 1.02 ;
      RECT 8.375 2.06 8.94 2.38 ;
      RECT 17.215 1.46 17.78 1.7 ;
      RECT 8.39 2.06 8.94 2.64 ;
      RECT 7.37 1.8 7.92 1.96 ;
      RECT 23.69 1.8 24.24 1.96 ;
      RECT 9.8 2.14 10.3 3.32 ;
      RECT 1.3 1.41 1.8 1.62 ;
      RECT 8.44 1.12 8.94 1.33 ;
      RECT 1.64 1.12 2.14 1.28 ;
      RECT 2.66 1.46 3.16 1.62 ;
      RECT 13.54 2.14 14.04 2.3 ;
      RECT 18.64 1.46 19.14 1.62 ;
      RECT 19.32 1.12 19.82 1.28 ;
      RECT 11.775 0.7 12.065 1.02 ;
      RECT 12.455 0.7 12.745 1.02 ;
      RECT 14.155 1.38 14.445 1.7 ;
      RECT 15.855 2.06 16.145 2.38 ;
      RECT 17.215 1.38 17.505 1.7 ;
      RECT 17.215 2.06 17.505 2.38 ;
      RECT 19.935 2.06 20.225 2.38 ;
      RECT 20.275 1.38 20.565 1.7 ;
      RECT 20.955 1.04 21.245 1.36 ;
      RECT 20.955 1.72 21.245 2.04 ;
      RECT 26.395 1.38 26.685 1.7 ;
      RECT 15.87 1.8 16.13 2.38 ;
      RECT 2.27 2.82 2.53 2.98 ;
      RECT 2.95 1.12 3.21 1.28 ;
      RECT 6.35 2.14 6.61 2.3 ;
      RECT 12.47 2.14 12.73 2.3 ;
      RECT 13.83 2.48 14.09 2.64 ;
      RECT 15.19 1.12 15.45 1.28 ;
      RECT 17.91 1.12 18.17 1.28 ;
      RECT 19.27 2.48 19.53 2.64 ;
      RECT 24.71 1.12 24.97 1.28 ;
      RECT 20.955 0.78 21.18 1.36 ;
      RECT 20.955 1.72 21.18 2.3 ;
      RECT 2.32 2.48 2.53 2.98 ;
      RECT 2.95 1.12 3.16 1.62 ;
      RECT 13.83 2.14 14.04 2.64 ;
      RECT 15.24 1.12 15.45 1.62 ;
      RECT 24.76 1.12 24.97 1.62 ;
      RECT 9.8 1.07 9.96 3.32 ;
      RECT 11.84 0.7 12 2.64 ;
      RECT 9.12 1.07 9.28 2.98 ;
      RECT 13.2 0.73 13.36 2.64 ;
      RECT 17.96 1.12 18.12 2.98 ;
      RECT 12.52 0.7 12.68 2.3 ;
      RECT 6.4 0.78 6.56 2.3 ;
      RECT 8.78 1.12 8.94 2.64 ;
      RECT 13.54 0.78 13.7 2.3 ;
      RECT 19.32 1.12 19.48 2.64 ;
      RECT 6.74 0.44 6.9 1.74 ;
      RECT 14.9 1.68 15.06 2.98 ;
      RECT 15.24 1.12 15.4 2.35 ;
      RECT 7.76 1.8 7.92 2.98 ;
      RECT 24.76 1.12 24.92 2.3 ;
      RECT 5.38 0.78 5.54 1.67 ;
      RECT 26.8 2.14 26.96 3.03 ;
      RECT 28.16 2.14 28.32 3.03 ;
      RECT 2.66 1.46 2.82 2.3 ;
      RECT 16.6 1.46 16.76 2.3 ;
      RECT 18.64 0.78 18.8 1.62 ;
      RECT 3.34 2.48 3.5 3.03 ;
      RECT 4.7 1.75 4.86 2.3 ;
      RECT 18.64 2.43 18.8 2.98 ;
      RECT 18.98 1.46 19.14 2.01 ;
      RECT 1.64 1.12 1.8 1.62 ;
      RECT 1.98 0.78 2.14 1.28 ;
      RECT 13.88 2.82 14.04 3.32 ;
      RECT 19.66 0.78 19.82 1.28 ;
      RECT 21.7 1.12 21.86 1.62 ;
      RECT 22.04 2.82 22.2 3.32 ;
      RECT 22.72 0.44 22.88 0.94 ;
      RECT 24.08 1.8 24.24 2.3 ;
      RECT 14.22 1.38 14.38 1.74 ;
      RECT 17.62 1.46 17.78 1.74 ;
      RECT 24.42 1.46 24.58 1.74 ;
      RECT 1.3 1.41 1.46 1.67 ;
      RECT 8.44 1.07 8.6 1.33 ;
      RECT 25.44 2.09 25.6 2.35 ;
      RECT 25.78 1.41 25.94 1.67 ;
      RECT 27.82 1.41 27.98 1.67 ;
    LAYER Via1 ;
      RECT 7.065 0.765 7.255 0.955 ;
      RECT 8.425 2.125 8.615 2.315 ;
      RECT 10.465 1.445 10.655 1.635 ;
      RECT 11.825 0.765 12.015 0.955 ;
      RECT 12.505 0.765 12.695 0.955 ;
      RECT 14.205 1.445 14.395 1.635 ;
      RECT 15.905 2.125 16.095 2.315 ;
      RECT 17.265 1.445 17.455 1.635 ;
      RECT 17.265 2.125 17.455 2.315 ;
      RECT 19.985 2.125 20.175 2.315 ;
      RECT 20.325 1.445 20.515 1.635 ;
      RECT 21.005 1.105 21.195 1.295 ;
      RECT 21.005 1.785 21.195 1.975 ;
      RECT 26.445 1.445 26.635 1.635 ;
    LAYER Metal2 ;
      RECT 10.415 1.44 20.565 1.64 ;
      RECT 12.455 0.76 21.2 0.96 ;
      RECT 20.955 1.78 26.64 1.98 ;
      RECT 10.46 3.14 16.1 3.34 ;
      RECT 7.06 0.42 10.66 0.62 ;
      RECT 17.215 2.12 20.225 2.32 ;
      RECT 8.375 2.12 10.66 2.32 ;
      RECT 10.46 0.76 12.065 0.96 ;
      RECT 7.015 0.715 7.305 1.005 ;
      RECT 8.375 2.075 8.665 2.365 ;
      RECT 10.415 1.395 10.705 1.685 ;
      RECT 11.775 0.715 12.065 1.005 ;
      RECT 12.455 0.715 12.745 1.005 ;
      RECT 14.155 1.395 14.445 1.685 ;
      RECT 15.855 2.075 16.145 2.365 ;
      RECT 17.215 1.395 17.505 1.685 ;
      RECT 17.215 2.075 17.505 2.365 ;
      RECT 19.935 2.075 20.225 2.365 ;
      RECT 20.275 1.395 20.565 1.685 ;
      RECT 20.955 1.055 21.245 1.345 ;
      RECT 20.955 1.735 21.245 2.025 ;
      RECT 26.395 1.395 26.685 1.685 ;
      RECT 7.06 0.42 7.305 1.005 ;
      RECT 20.955 0.76 21.2 1.345 ;
      RECT 26.395 1.395 26.64 1.98 ;
      RECT 15.9 2.075 16.1 3.34 ;
      RECT 10.46 2.12 10.66 3.34 ;
      RECT 10.46 0.42 10.66 0.96 ;
  END
END ilex_dfsei_1

END LIBRARY
