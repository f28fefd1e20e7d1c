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
    ANTENNADIFFAREA 0.876 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 28.245 0.7 28.535 1.02 ;
        RECT 28.26 2.14 28.52 2.3 ;
        RECT 28.31 0.7 28.47 3.03 ;
    END
  END Q
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 1.1492 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 18.01 0.78 20.57 0.94 ;
        RECT 10.87 1.46 13.41 1.62 ;
        RECT 13.25 0.78 15.79 0.94 ;
        RECT 15.63 0.44 18.17 0.6 ;
        RECT 20.41 1.12 21.61 1.28 ;
        RECT 10.53 1.68 11.095 1.96 ;
        RECT 21.45 1.46 21.95 1.62 ;
        RECT 16.175 1.8 16.47 1.96 ;
        RECT 17.875 1.46 18.17 1.62 ;
        RECT 10.805 1.68 11.095 2.04 ;
        RECT 10.87 1.46 11.095 2.04 ;
        RECT 16.31 0.44 16.47 1.96 ;
        RECT 18.01 0.44 18.17 1.62 ;
        RECT 13.25 0.78 13.41 1.62 ;
        RECT 15.63 0.44 15.79 0.94 ;
        RECT 20.41 0.78 20.57 1.28 ;
        RECT 21.45 1.12 21.61 1.62 ;
        RECT 21.79 1.46 21.95 1.74 ;
    END
  END CLK
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.8246 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 15.63 1.12 16.13 1.33 ;
        RECT 15.63 2.43 16.13 2.64 ;
        RECT 15.565 2.06 15.855 2.38 ;
        RECT 15.63 2.06 15.855 2.64 ;
        RECT 15.63 1.12 15.79 2.64 ;
        RECT 15.97 1.07 16.13 1.33 ;
        RECT 15.97 2.43 16.13 2.69 ;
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
        RECT 0.28 3.16 0.54 3.32 ;
        RECT 6.06 3.16 6.32 3.32 ;
        RECT 10.82 3.16 11.08 3.32 ;
        RECT 21.4 3.16 21.66 3.32 ;
        RECT 27.58 3.16 27.84 3.32 ;
        RECT 0.33 2.43 0.49 4 ;
        RECT 24.97 2.43 25.13 4 ;
        RECT 3.39 3.11 3.55 4 ;
        RECT 6.11 3.16 6.27 4 ;
        RECT 10.87 3.16 11.03 4 ;
        RECT 21.45 3.16 21.61 4 ;
        RECT 27.63 3.16 27.79 4 ;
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
        RECT 4.7 0.44 4.96 0.6 ;
        RECT 6.06 0.44 6.32 0.6 ;
        RECT 21.4 0.44 21.66 0.6 ;
        RECT 24.92 0.78 25.18 0.94 ;
        RECT 27.58 0.44 27.84 0.6 ;
        RECT 24.97 -0.22 25.13 0.94 ;
        RECT 10.87 -0.22 11.03 0.65 ;
        RECT 4.75 -0.22 4.91 0.6 ;
        RECT 6.11 -0.22 6.27 0.6 ;
        RECT 21.45 -0.22 21.61 0.6 ;
        RECT 27.63 -0.22 27.79 0.6 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 3.39 0.78 9.33 0.94 ;
      RECT 7.64 2.48 12.61 2.64 ;
      RECT 15.63 3.16 20.57 3.32 ;
      RECT 0.67 1.8 5.145 1.96 ;
      RECT 20.41 2.82 23.65 2.98 ;
      RECT 6.79 1.12 9.905 1.28 ;
      RECT 20.76 0.78 23.65 0.94 ;
      RECT 23.49 1.12 26.12 1.28 ;
      RECT 7.13 2.82 9.72 2.98 ;
      RECT 10.53 1.12 13.07 1.28 ;
      RECT 21.45 2.14 23.65 2.3 ;
      RECT 3.73 1.12 5.64 1.28 ;
      RECT 25.4 2.48 27.295 2.64 ;
      RECT 4.75 2.48 6.61 2.64 ;
      RECT 25.31 3.16 27.14 3.32 ;
      RECT 17.33 1.8 18.985 1.96 ;
      RECT 2.32 1.46 3.94 1.62 ;
      RECT 19.33 0.44 20.92 0.6 ;
      RECT 1.35 2.48 2.92 2.64 ;
      RECT 1.98 2.14 3.55 2.3 ;
      RECT 4.02 3.16 5.59 3.32 ;
      RECT 22.81 1.46 24.34 1.62 ;
      RECT 5.43 2.82 6.95 2.98 ;
      RECT 9.17 0.44 10.69 0.6 ;
      RECT 13.76 2.48 15.28 2.64 ;
      RECT 20.24 2.48 21.61 2.64 ;
      RECT 23.44 3.16 24.78 3.32 ;
      RECT 26.47 1.12 27.79 1.28 ;
      RECT 9.17 2.14 10.4 2.3 ;
      RECT 5.43 1.46 6.61 1.62 ;
      RECT 5.77 1.8 6.95 1.96 ;
      RECT 14.27 1.46 15.45 1.62 ;
      RECT 23.78 0.44 24.78 0.6 ;
      RECT 24.62 1.8 25.535 1.96 ;
      RECT 3.39 2.48 4.295 2.64 ;
      RECT 6.45 2.14 7.29 2.3 ;
      RECT 12.91 1.8 13.75 1.96 ;
      RECT 11.84 0.78 12.61 0.94 ;
      RECT 7.13 1.8 7.865 1.96 ;
      RECT 11.84 1.8 12.56 1.96 ;
      RECT 12.4 2.14 13.12 2.3 ;
      RECT 15.12 2.82 15.79 2.98 ;
      RECT 13.185 2.82 13.8 2.98 ;
      RECT 24.18 2.48 24.78 2.64 ;
      RECT 19.03 1.38 19.605 1.62 ;
      RECT 8.15 2.14 8.7 2.3 ;
      RECT 13.59 1.12 14.14 1.28 ;
      RECT 25.62 0.78 26.17 0.94 ;
      RECT 23.83 2.14 24.34 2.3 ;
      RECT 25.62 0.78 26.12 1.28 ;
      RECT 27.63 1.41 28.13 1.62 ;
      RECT 16.65 1.12 17.15 1.28 ;
      RECT 16.65 2.14 17.15 2.3 ;
      RECT 16.99 1.46 17.49 1.62 ;
      RECT 19.9 2.14 20.4 2.3 ;
      RECT 23.49 2.48 23.99 2.64 ;
      RECT 27.135 1.8 27.585 1.96 ;
      RECT 26.47 2.14 26.85 2.3 ;
      RECT 13.59 2.14 13.92 2.3 ;
      RECT 9.17 1.8 9.465 2.3 ;
      RECT 24.62 1.12 24.915 1.62 ;
      RECT 26.165 2.48 26.46 2.98 ;
      RECT 23.49 1.8 23.785 1.96 ;
      RECT 24.045 2.82 24.34 2.98 ;
      RECT 4.005 2.4 4.295 2.72 ;
      RECT 4.855 1.72 5.145 2.04 ;
      RECT 7.575 1.72 7.865 2.04 ;
      RECT 9.105 1.72 9.395 2.04 ;
      RECT 9.615 1.04 9.905 1.36 ;
      RECT 13.185 2.74 13.475 3.06 ;
      RECT 15.055 1.38 15.345 1.7 ;
      RECT 16.925 2.4 17.215 2.72 ;
      RECT 17.435 1.04 17.725 1.36 ;
      RECT 18.965 2.4 19.255 2.72 ;
      RECT 19.315 1.38 19.605 1.7 ;
      RECT 19.835 1.38 20.125 1.7 ;
      RECT 20.695 1.72 20.985 2.04 ;
      RECT 25.245 1.72 25.535 2.04 ;
      RECT 25.4 2.4 25.69 2.72 ;
      RECT 26.405 1.72 26.695 2.04 ;
      RECT 5.38 2.14 5.64 2.3 ;
      RECT 16.94 0.78 17.2 0.94 ;
      RECT 18.98 1.12 19.24 1.28 ;
      RECT 22.08 1.12 22.34 1.28 ;
      RECT 22.76 1.12 23.02 1.28 ;
      RECT 25.91 2.14 26.17 2.3 ;
      RECT 16.925 2.14 17.15 2.72 ;
      RECT 26.47 1.72 26.695 2.3 ;
      RECT 3.73 1.12 3.94 1.62 ;
      RECT 5.43 1.12 5.64 1.62 ;
      RECT 12.91 1.8 13.12 2.3 ;
      RECT 16.94 0.78 17.15 1.28 ;
      RECT 19.03 1.12 19.24 1.62 ;
      RECT 22.81 1.12 23.02 1.62 ;
      RECT 25.96 0.78 26.12 2.3 ;
      RECT 10.19 1.07 10.35 2.3 ;
      RECT 5.43 1.12 5.59 2.3 ;
      RECT 8.15 1.12 8.31 2.3 ;
      RECT 13.59 1.12 13.75 2.3 ;
      RECT 16.65 1.12 16.81 2.3 ;
      RECT 22.13 1.12 22.29 2.3 ;
      RECT 26.47 1.12 26.63 2.3 ;
      RECT 7.64 1.72 7.8 2.64 ;
      RECT 19.9 1.38 20.06 2.3 ;
      RECT 6.79 1.12 6.95 1.96 ;
      RECT 7.13 2.14 7.29 2.98 ;
      RECT 10.53 0.44 10.69 1.28 ;
      RECT 17.33 1.12 17.49 1.96 ;
      RECT 24.18 1.46 24.34 2.3 ;
      RECT 24.62 1.8 24.78 2.64 ;
      RECT 27.135 1.8 27.295 2.64 ;
      RECT 1.35 2.43 1.51 3.03 ;
      RECT 2.71 2.48 2.87 3.03 ;
      RECT 11.89 2.48 12.05 3.03 ;
      RECT 12.91 0.73 13.07 1.28 ;
      RECT 14.27 1.46 14.43 2.01 ;
      RECT 14.61 2.48 14.77 3.03 ;
      RECT 26.64 0.73 26.8 1.28 ;
      RECT 3.39 2.14 3.55 2.64 ;
      RECT 5.43 2.82 5.59 3.32 ;
      RECT 6.45 2.14 6.61 2.64 ;
      RECT 9.17 0.44 9.33 0.94 ;
      RECT 12.4 1.8 12.56 2.3 ;
      RECT 13.76 2.14 13.92 2.64 ;
      RECT 15.12 2.48 15.28 2.98 ;
      RECT 15.63 2.82 15.79 3.32 ;
      RECT 20.24 2.14 20.4 2.64 ;
      RECT 20.41 2.82 20.57 3.32 ;
      RECT 20.76 0.44 20.92 0.94 ;
      RECT 21.45 2.14 21.61 2.64 ;
      RECT 23.49 0.78 23.65 1.28 ;
      RECT 23.49 1.8 23.65 2.3 ;
      RECT 23.49 2.48 23.65 2.98 ;
      RECT 23.83 2.14 23.99 2.64 ;
      RECT 24.18 2.48 24.34 2.98 ;
      RECT 27.63 1.12 27.79 1.62 ;
      RECT 7.13 1.68 7.29 1.96 ;
      RECT 24.62 3.04 24.78 3.32 ;
      RECT 25.31 3.04 25.47 3.32 ;
      RECT 0.67 1.75 0.83 2.01 ;
      RECT 3.39 0.73 3.55 0.99 ;
      RECT 4.41 1.75 4.57 2.01 ;
      RECT 4.75 2.43 4.91 2.69 ;
      RECT 6.79 2.77 6.95 3.03 ;
      RECT 27.97 1.41 28.13 1.67 ;
    LAYER Via1 ;
      RECT 4.055 2.465 4.245 2.655 ;
      RECT 4.905 1.785 5.095 1.975 ;
      RECT 7.625 1.785 7.815 1.975 ;
      RECT 9.155 1.785 9.345 1.975 ;
      RECT 9.665 1.105 9.855 1.295 ;
      RECT 13.235 2.805 13.425 2.995 ;
      RECT 15.105 1.445 15.295 1.635 ;
      RECT 16.975 2.465 17.165 2.655 ;
      RECT 17.485 1.105 17.675 1.295 ;
      RECT 19.015 2.465 19.205 2.655 ;
      RECT 19.365 1.445 19.555 1.635 ;
      RECT 19.885 1.445 20.075 1.635 ;
      RECT 20.745 1.785 20.935 1.975 ;
      RECT 25.295 1.785 25.485 1.975 ;
      RECT 25.45 2.465 25.64 2.655 ;
      RECT 26.455 1.785 26.645 1.975 ;
    LAYER Metal2 ;
      RECT 4.05 2.8 13.475 3 ;
      RECT 18.965 2.46 25.69 2.66 ;
      RECT 20.695 1.78 26.695 1.98 ;
      RECT 9.15 0.42 14.79 0.62 ;
      RECT 4.855 1.78 7.865 1.98 ;
      RECT 14.59 0.76 17.17 0.96 ;
      RECT 11.53 2.12 13.94 2.32 ;
      RECT 9.615 1.1 11.73 1.3 ;
      RECT 15.1 2.8 17.17 3 ;
      RECT 16.12 1.78 18.19 1.98 ;
      RECT 13.74 2.46 15.3 2.66 ;
      RECT 15.055 1.44 16.32 1.64 ;
      RECT 18.84 0.76 20.08 0.96 ;
      RECT 17.99 1.1 19.04 1.3 ;
      RECT 16.97 1.1 17.725 1.3 ;
      RECT 18.965 2.415 19.56 2.66 ;
      RECT 4.005 2.415 4.295 2.705 ;
      RECT 4.855 1.735 5.145 2.025 ;
      RECT 7.575 1.735 7.865 2.025 ;
      RECT 9.105 1.735 9.395 2.025 ;
      RECT 9.615 1.055 9.905 1.345 ;
      RECT 13.185 2.755 13.475 3.045 ;
      RECT 15.055 1.395 15.345 1.685 ;
      RECT 16.925 2.415 17.215 2.705 ;
      RECT 17.435 1.055 17.725 1.345 ;
      RECT 18.965 2.415 19.255 2.705 ;
      RECT 19.315 1.395 19.605 1.685 ;
      RECT 19.835 1.395 20.125 1.685 ;
      RECT 20.695 1.735 20.985 2.025 ;
      RECT 25.245 1.735 25.535 2.025 ;
      RECT 25.4 2.415 25.69 2.705 ;
      RECT 26.405 1.735 26.695 2.025 ;
      RECT 4.05 2.415 4.295 3 ;
      RECT 16.925 2.415 17.17 3 ;
      RECT 9.15 0.42 9.35 2.025 ;
      RECT 19.36 1.395 19.56 2.66 ;
      RECT 11.53 1.1 11.73 2.32 ;
      RECT 19.88 0.76 20.08 1.685 ;
      RECT 17.99 1.1 18.19 1.98 ;
      RECT 13.74 2.12 13.94 2.66 ;
      RECT 14.59 0.42 14.79 0.96 ;
      RECT 15.1 2.46 15.3 3 ;
      RECT 16.12 1.44 16.32 1.98 ;
      RECT 16.97 0.76 17.17 1.3 ;
      RECT 18.84 0.76 19.04 1.3 ;
  END
END ilex_dfsei_1

END LIBRARY
