# written by oscvsl.lef from build/gds/fa_mirror_1.gds
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS

MACRO fa_mirror_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN fa_mirror_1 0 0 ;
  SIZE 10.08 BY 3.36 ;
  SYMMETRY X Y ;
  SITE oscvsl_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        POLYGON 6.375 1.185 6.375 1.475 6.615 1.475 6.615 1.55 8.13 1.55 8.13 1.6 8.29 1.6 8.29 1.55 8.48 1.55 8.48 1.39 8.29 1.39 8.29 1.34 8.13 1.34 8.13 1.39 6.81 1.39 6.81 1.25 6.585 1.25 6.585 1.185 ;
        POLYGON 3.015 1.255 3.015 1.39 2.875 1.39 2.875 1.46 1.685 1.46 1.685 1.53 1.28 1.53 1.28 1.39 1.12 1.39 1.12 1.53 0.7 1.53 0.7 1.69 1.845 1.69 1.845 1.62 3.035 1.62 3.035 1.55 3.205 1.55 3.205 1.545 3.225 1.545 3.225 1.255 ;
      LAYER Metal2 ;
        RECT 6.38 1.185 6.58 2.035 ;
        RECT 3.02 1.255 3.22 2.035 ;
      LAYER Metal3 ;
        RECT 2.975 1.79 6.625 1.99 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        POLYGON 3.385 1.67 3.385 1.76 3.3 1.76 3.3 1.81 2.195 1.81 2.195 1.88 1.21 1.88 1.21 2.04 2.355 2.04 2.355 1.97 3.3 1.97 3.3 2.02 3.46 2.02 3.46 1.97 3.545 1.97 3.545 1.83 4.66 1.83 4.66 1.97 6.09 1.97 6.09 2.02 6.25 2.02 6.25 1.9 7.805 1.9 7.805 1.97 8.64 1.97 8.64 2.09 8.8 2.09 8.8 1.81 7.965 1.81 7.965 1.74 6.09 1.74 6.09 1.81 4.82 1.81 4.82 1.67 ;
    END
  END B
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        POLYGON 2.015 1.015 2.015 1.04 1.72 1.04 1.72 1.2 2.015 1.2 2.015 1.225 2.305 1.225 2.305 1.015 ;
        POLYGON 5.58 1.27 5.58 1.32 5.51 1.32 5.51 1.325 5.415 1.325 5.415 1.615 5.625 1.615 5.625 1.55 5.67 1.55 5.67 1.53 5.74 1.53 5.74 1.27 ;
        POLYGON 9.1 1.32 9.1 1.48 9.15 1.48 9.15 1.55 9.215 1.55 9.215 1.645 9.505 1.645 9.505 1.435 9.44 1.435 9.44 1.39 9.36 1.39 9.36 1.32 ;
      LAYER Metal2 ;
        RECT 2.06 0.53 2.26 1.265 ;
        RECT 5.42 0.905 5.62 1.64 ;
        RECT 9.26 0.905 9.46 1.685 ;
      LAYER Metal3 ;
        RECT 2.015 0.95 9.505 1.15 ;
    END
  END C
  PIN CO
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        POLYGON 4.065 0.35 4.065 0.55 4 0.55 4 0.735 3.935 0.735 3.935 0.945 4.065 0.945 4.065 0.95 4.225 0.95 4.225 0.35 ;
        POLYGON 4 2.23 4 2.275 3.935 2.275 3.935 2.485 4.065 2.485 4.065 3.01 4.225 3.01 4.225 2.25 4.16 2.25 4.16 2.23 ;
      LAYER Metal2 ;
        RECT 3.98 0.695 4.18 2.525 ;
    END
  END CO
  PIN S
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        POLYGON 4.815 0.35 4.815 0.95 4.935 0.95 4.935 0.985 5.145 0.985 5.145 0.695 4.975 0.695 4.975 0.35 ;
        POLYGON 4.48 2.23 4.48 2.39 4.815 2.39 4.815 3.01 4.975 3.01 4.975 2.525 5.145 2.525 5.145 2.235 5.12 2.235 5.12 2.23 ;
      LAYER Metal2 ;
        RECT 4.94 0.695 5.14 2.525 ;
    END
  END S
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.21 10.08 3.51 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.15 10.08 0.15 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.005 0.15 1.165 0.71 ;
      RECT 3.555 0.15 3.715 0.95 ;
      RECT 5.325 0.15 5.485 0.95 ;
      RECT 8.385 0.15 8.545 0.71 ;
      RECT 9.405 0.15 9.565 0.71 ;
      POLYGON 2.535 0.35 2.535 0.55 2.185 0.55 2.185 0.45 2.025 0.45 2.025 0.71 2.535 0.71 2.535 0.985 2.745 0.985 2.745 0.695 2.695 0.695 2.695 0.35 ;
      RECT 3.045 0.35 3.205 0.95 ;
      RECT 5.835 0.35 5.995 0.95 ;
      RECT 6.345 0.35 6.505 0.95 ;
      POLYGON 6.855 0.35 6.855 0.735 6.815 0.735 6.815 0.945 6.855 0.945 6.855 0.95 7.015 0.95 7.015 0.945 7.105 0.945 7.105 0.71 7.525 0.71 7.525 0.45 7.365 0.45 7.365 0.55 7.015 0.55 7.015 0.35 ;
      POLYGON 0.495 0.45 0.495 0.71 0.665 0.71 0.665 1.06 1.505 1.06 1.505 0.71 1.675 0.71 1.675 0.45 1.515 0.45 1.515 0.55 1.345 0.55 1.345 0.9 0.825 0.9 0.825 0.55 0.655 0.55 0.655 0.45 ;
      POLYGON 7.875 0.45 7.875 0.71 7.975 0.71 7.975 0.99 8.06 0.99 8.06 1.06 8.985 1.06 8.985 0.85 9.055 0.85 9.055 0.45 8.895 0.45 8.895 0.69 8.825 0.69 8.825 0.9 8.22 0.9 8.22 0.83 8.135 0.83 8.135 0.55 8.035 0.55 8.035 0.45 ;
      POLYGON 7.36 0.9 7.36 0.945 7.295 0.945 7.295 1.155 7.62 1.155 7.62 1.18 7.78 1.18 7.78 1.13 7.795 1.13 7.795 0.9 ;
      POLYGON 3.455 1.155 3.455 1.365 3.745 1.365 3.745 1.34 4.02 1.34 4.02 1.18 3.745 1.18 3.745 1.155 ;
      POLYGON 4.415 1.155 4.415 1.365 4.66 1.365 4.66 1.48 5.07 1.48 5.07 1.53 5.23 1.53 5.23 1.27 5.07 1.27 5.07 1.32 4.82 1.32 4.82 1.18 4.705 1.18 4.705 1.155 ;
      POLYGON 2.535 2.165 2.535 2.65 2.185 2.65 2.185 2.25 2.025 2.25 2.025 3.01 2.185 3.01 2.185 2.81 2.535 2.81 2.535 3.01 2.695 3.01 2.695 2.455 2.745 2.455 2.745 2.165 ;
      POLYGON 6.855 2.165 6.855 3.01 7.015 3.01 7.015 2.81 7.365 2.81 7.365 3.01 7.525 3.01 7.525 2.25 7.365 2.25 7.365 2.65 7.015 2.65 7.015 2.455 7.065 2.455 7.065 2.165 ;
      POLYGON 0.615 2.235 0.615 2.25 0.495 2.25 0.495 3.01 0.655 3.01 0.655 2.525 0.825 2.525 0.825 2.235 ;
      RECT 1.005 2.25 1.165 3.21 ;
      POLYGON 1.515 2.25 1.515 3.01 1.675 3.01 1.675 2.485 1.825 2.485 1.825 2.275 1.675 2.275 1.675 2.25 ;
      RECT 3.045 2.25 3.205 3.01 ;
      RECT 3.555 2.25 3.715 3.21 ;
      RECT 5.325 2.25 5.485 3.21 ;
      RECT 5.835 2.25 5.995 3.01 ;
      RECT 6.345 2.25 6.505 3.01 ;
      POLYGON 7.875 2.25 7.875 2.275 7.775 2.275 7.775 2.485 7.875 2.485 7.875 3.01 8.035 3.01 8.035 2.485 8.065 2.485 8.065 2.275 8.035 2.275 8.035 2.25 ;
      RECT 8.385 2.25 8.545 3.21 ;
      POLYGON 8.895 2.25 8.895 2.275 8.735 2.275 8.735 2.485 8.895 2.485 8.895 3.01 9.055 3.01 9.055 2.25 ;
      RECT 9.405 2.25 9.565 3.21 ;
    LAYER Metal2 ;
      RECT 2.54 0.695 2.74 2.455 ;
      RECT 6.86 0.695 7.06 2.455 ;
      RECT 3.5 0.88 3.7 1.615 ;
      RECT 4.46 0.88 4.66 1.615 ;
      RECT 7.34 0.905 7.54 2.455 ;
      RECT 0.62 1.745 0.82 2.525 ;
      RECT 1.58 1.745 1.78 2.525 ;
      RECT 7.82 1.745 8.02 2.525 ;
      RECT 8.78 1.745 8.98 2.525 ;
    LAYER Metal3 ;
      RECT 2.495 1.37 3.745 1.57 ;
      RECT 4.415 1.37 7.105 1.57 ;
      RECT 0.575 1.79 1.825 1.99 ;
      RECT 7.775 1.79 9.025 1.99 ;
      RECT 2.495 2.21 7.585 2.41 ;
  END
END fa_mirror_1

END LIBRARY
