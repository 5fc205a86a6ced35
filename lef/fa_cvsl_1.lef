# written by oscvsl.lef from build/gds/fa_cvsl_1.gds
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS

MACRO fa_cvsl_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN fa_cvsl_1 0 0 ;
  SIZE 16.8 BY 3.36 ;
  SYMMETRY X Y ;
  SITE oscvsl_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        POLYGON 3.52 2.65 3.52 2.86 2.68 2.86 2.68 3.02 13.65 3.02 13.65 2.86 10.88 2.86 10.88 2.65 10.72 2.65 10.72 2.86 3.68 2.86 3.68 2.65 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        POLYGON 8.255 0.945 8.255 1.155 8.545 1.155 8.545 1.13 8.96 1.13 8.96 0.97 8.545 0.97 8.545 0.945 ;
        POLYGON 12.88 1.95 12.88 2.11 12.93 2.11 12.93 2.18 13.055 2.18 13.055 2.205 13.185 2.205 13.185 2.25 14.16 2.25 14.16 2.09 13.345 2.09 13.345 1.995 13.14 1.995 13.14 1.95 ;
        POLYGON 2.055 2.655 2.055 2.945 2.17 2.945 2.17 2.95 2.43 2.95 2.43 2.79 2.38 2.79 2.38 2.72 2.265 2.72 2.265 2.655 ;
      LAYER Metal2 ;
        RECT 8.3 0.905 8.5 2.455 ;
        RECT 13.1 1.72 13.3 2.455 ;
        RECT 2.06 2.165 2.26 2.945 ;
      LAYER Metal3 ;
        RECT 2.015 2.21 13.345 2.41 ;
    END
  END A_N
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        POLYGON 7.295 0.525 7.295 0.735 7.585 0.735 7.585 0.71 7.84 0.71 7.84 1.13 8 1.13 8 0.71 8.96 0.71 8.96 0.55 7.585 0.55 7.585 0.525 ;
        POLYGON 5.855 2.065 5.855 2.16 5.23 2.16 5.23 2.32 6.08 2.32 6.08 2.275 6.145 2.275 6.145 2.065 ;
        POLYGON 11.35 2.3 11.35 2.345 11.135 2.345 11.135 2.555 11.425 2.555 11.425 2.53 12.59 2.53 12.59 2.6 14.67 2.6 14.67 2.44 12.75 2.44 12.75 2.37 11.61 2.37 11.61 2.3 ;
      LAYER Metal2 ;
        RECT 7.34 0.46 7.54 1.195 ;
        RECT 5.9 0.905 6.1 2.315 ;
        RECT 11.18 0.905 11.38 2.595 ;
      LAYER Metal3 ;
        RECT 5.855 0.95 11.425 1.15 ;
    END
  END B
  PIN B_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        POLYGON 7.84 1.39 7.84 1.67 5.62 1.67 5.62 1.74 5.1 1.74 5.1 1.53 4.72 1.53 4.72 1.69 4.94 1.69 4.94 1.9 5.78 1.9 5.78 1.83 7.84 1.83 7.84 1.97 8 1.97 8 1.83 8.5 1.83 8.5 1.62 9.105 1.62 9.105 1.69 10.38 1.69 10.38 1.76 10.805 1.76 10.805 1.9 10.84 1.9 10.84 1.97 10.89 1.97 10.89 2.04 12.12 2.04 12.12 1.88 11.1 1.88 11.1 1.81 11.05 1.81 11.05 1.74 10.965 1.74 10.965 1.6 10.54 1.6 10.54 1.53 9.265 1.53 9.265 1.46 8.34 1.46 8.34 1.67 8 1.67 8 1.39 ;
    END
  END B_N
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        POLYGON 6.335 0.945 6.335 1.155 6.625 1.155 6.625 1.13 7.04 1.13 7.04 0.97 6.625 0.97 6.625 0.945 ;
        POLYGON 8.735 1.855 8.735 2.065 9.19 2.065 9.19 2.11 10.295 2.11 10.295 2.18 10.59 2.18 10.59 2.02 10.455 2.02 10.455 1.95 9.35 1.95 9.35 1.88 9.025 1.88 9.025 1.855 ;
        POLYGON 3.19 1.88 3.19 2.04 4.415 2.04 4.415 2.135 4.705 2.135 4.705 1.925 4.59 1.925 4.59 1.88 ;
      LAYER Metal2 ;
        RECT 6.38 0.905 6.58 2.035 ;
        RECT 4.46 1.44 4.66 2.175 ;
        RECT 8.78 1.745 8.98 2.48 ;
      LAYER Metal3 ;
        RECT 4.415 1.79 9.025 1.99 ;
    END
  END C
  PIN CO
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        POLYGON 1.965 0.35 1.965 1.18 1.88 1.18 1.88 1.67 1.54 1.67 1.54 1.74 0.945 1.74 0.945 1.81 0.265 1.81 0.265 2.81 0.435 2.81 0.435 3.01 0.595 3.01 0.595 2.65 0.425 2.65 0.425 1.97 1.28 1.97 1.28 1.9 1.7 1.9 1.7 1.83 2.04 1.83 2.04 1.34 2.125 1.34 2.125 0.35 ;
    END
  END CO
  PIN CO_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        POLYGON 2.985 0.35 2.985 1.085 2.975 1.085 2.975 1.295 2.985 1.295 2.985 1.31 3.145 1.31 3.145 1.295 3.265 1.295 3.265 1.085 3.145 1.085 3.145 0.35 ;
        POLYGON 0.64 2.23 0.64 2.46 0.935 2.46 0.935 2.39 1.285 2.39 1.285 2.81 1.455 2.81 1.455 3.01 1.615 3.01 1.615 2.95 1.76 2.95 1.76 2.905 1.825 2.905 1.825 2.695 1.615 2.695 1.615 2.65 1.445 2.65 1.445 2.23 ;
      LAYER Metal2 ;
        RECT 3.02 1.045 3.22 2.035 ;
        RECT 1.58 1.745 1.78 2.945 ;
      LAYER Metal3 ;
        RECT 1.535 1.79 3.265 1.99 ;
    END
  END CO_N
  PIN C_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        POLYGON 3.155 2.23 3.155 2.3 1.66 2.3 1.66 2.46 3.315 2.46 3.315 2.39 4.005 2.39 4.005 2.46 4.175 2.46 4.175 2.53 4.855 2.53 4.855 2.67 6.63 2.67 6.63 2.6 10.08 2.6 10.08 2.44 7.52 2.44 7.52 2.23 7.36 2.23 7.36 2.44 7.04 2.44 7.04 2.23 6.88 2.23 6.88 2.44 6.47 2.44 6.47 2.51 5.015 2.51 5.015 2.37 4.335 2.37 4.335 2.3 4.165 2.3 4.165 2.23 ;
    END
  END C_N
  PIN S
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        POLYGON 13.695 0.35 13.695 1.18 13.61 1.18 13.61 1.83 14.56 1.83 14.56 1.97 14.72 1.97 14.72 1.83 15.225 1.83 15.225 1.97 16.415 1.97 16.415 2.65 16.245 2.65 16.245 3.01 16.405 3.01 16.405 2.81 16.575 2.81 16.575 1.81 15.385 1.81 15.385 1.67 13.77 1.67 13.77 1.34 13.855 1.34 13.855 0.35 ;
    END
  END S
  PIN S_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        POLYGON 12.675 0.35 12.675 1.045 12.615 1.045 12.615 1.335 12.825 1.335 12.825 1.31 12.835 1.31 12.835 0.35 ;
        POLYGON 15.04 2.23 15.04 2.39 15.395 2.39 15.395 2.65 15.225 2.65 15.225 3.01 15.385 3.01 15.385 2.81 15.555 2.81 15.555 2.555 15.745 2.555 15.745 2.46 16.2 2.46 16.2 2.3 16.065 2.3 16.065 2.23 ;
      LAYER Metal2 ;
        RECT 12.62 1.045 12.82 2.035 ;
        RECT 15.5 1.745 15.7 2.595 ;
      LAYER Metal3 ;
        RECT 12.575 1.79 15.745 1.99 ;
    END
  END S_N
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.21 16.8 3.51 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.15 16.8 0.15 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 5.025 0.15 5.185 1.31 ;
      RECT 10.125 0.15 10.285 1.31 ;
      POLYGON 1.455 0.35 1.455 1.31 1.615 1.31 1.615 0.705 1.785 0.705 1.785 0.415 1.615 0.415 1.615 0.35 ;
      POLYGON 2.475 0.35 2.475 1.18 2.39 1.18 2.39 1.62 2.645 1.62 2.645 1.69 3.995 1.69 3.995 1.62 4.08 1.62 4.08 1.55 4.165 1.55 4.165 0.35 4.005 0.35 4.005 1.39 3.92 1.39 3.92 1.46 3.835 1.46 3.835 1.53 2.805 1.53 2.805 1.46 2.635 1.46 2.635 0.35 ;
      POLYGON 3.495 0.35 3.495 0.875 3.455 0.875 3.455 1.085 3.495 1.085 3.495 1.31 3.655 1.31 3.655 1.085 3.745 1.085 3.745 0.875 3.655 0.875 3.655 0.35 ;
      POLYGON 4.515 0.35 4.515 0.455 4.415 0.455 4.415 0.665 4.515 0.665 4.515 1.31 4.675 1.31 4.675 0.665 4.705 0.665 4.705 0.455 4.675 0.455 4.675 0.35 ;
      POLYGON 5.535 0.35 5.535 0.875 5.375 0.875 5.375 1.085 5.535 1.085 5.535 1.31 5.695 1.31 5.695 0.35 ;
      POLYGON 9.615 0.35 9.615 1.31 9.735 1.31 9.735 1.335 9.945 1.335 9.945 1.045 9.775 1.045 9.775 0.35 ;
      POLYGON 10.635 0.35 10.635 1.31 10.795 1.31 10.795 1.085 10.945 1.085 10.945 0.875 10.795 0.875 10.795 0.35 ;
      POLYGON 11.145 0.35 11.145 1.55 11.23 1.55 11.23 1.62 11.315 1.62 11.315 1.69 13.175 1.69 13.175 1.48 13.28 1.48 13.28 1.34 13.345 1.34 13.345 0.35 13.185 0.35 13.185 1.18 13.12 1.18 13.12 1.32 13.015 1.32 13.015 1.53 11.475 1.53 11.475 1.46 11.39 1.46 11.39 1.39 11.305 1.39 11.305 0.35 ;
      POLYGON 11.655 0.35 11.655 1.335 11.865 1.335 11.865 1.045 11.815 1.045 11.815 0.35 ;
      POLYGON 12.165 0.35 12.165 0.455 12.095 0.455 12.095 0.665 12.165 0.665 12.165 1.31 12.325 1.31 12.325 0.665 12.385 0.665 12.385 0.455 12.325 0.455 12.325 0.35 ;
      POLYGON 14.205 0.35 14.205 0.415 14.055 0.415 14.055 0.705 14.205 0.705 14.205 1.31 14.365 1.31 14.365 0.35 ;
      POLYGON 14.715 0.35 14.715 1.31 14.875 1.31 14.875 1.085 15.265 1.085 15.265 0.875 14.875 0.875 14.875 0.35 ;
      RECT 0.945 2.75 1.105 3.21 ;
      RECT 15.735 2.75 15.895 3.21 ;
    LAYER Metal2 ;
      RECT 1.58 0.415 1.78 1.195 ;
      RECT 4.46 0.415 4.66 1.195 ;
      RECT 12.14 0.415 12.34 1.195 ;
      RECT 14.06 0.415 14.26 1.195 ;
      RECT 3.5 0.835 3.7 1.615 ;
      RECT 5.42 0.835 5.62 1.615 ;
      RECT 10.7 0.835 10.9 1.615 ;
      RECT 15.02 0.835 15.22 1.615 ;
      RECT 9.74 1.045 9.94 2.035 ;
      RECT 11.66 1.045 11.86 2.035 ;
    LAYER Metal3 ;
      RECT 1.535 0.95 4.705 1.15 ;
      RECT 12.095 0.95 14.305 1.15 ;
      RECT 3.455 1.37 5.665 1.57 ;
      RECT 10.655 1.37 15.265 1.57 ;
      RECT 9.695 1.79 11.905 1.99 ;
  END
END fa_cvsl_1

END LIBRARY
