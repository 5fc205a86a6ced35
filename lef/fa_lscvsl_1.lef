# written by oscvsl.lef from build/gds/fa_lscvsl_1.gds
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS

MACRO fa_lscvsl_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN fa_lscvsl_1 0 0 ;
  SIZE 20.16 BY 3.36 ;
  SYMMETRY X Y ;
  SITE oscvsl_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        POLYGON 9.76 0.55 9.76 0.945 9.695 0.945 9.695 1.155 9.985 1.155 9.985 0.945 9.92 0.945 9.92 0.55 ;
        POLYGON 5.895 1.955 5.895 2.02 5.56 2.02 5.56 2.18 5.895 2.18 5.895 2.245 6.105 2.245 6.105 1.955 ;
        POLYGON 12.095 2.275 12.095 2.485 12.16 2.485 12.16 2.53 14.55 2.53 14.55 2.37 12.385 2.37 12.385 2.275 ;
      LAYER Metal2 ;
        RECT 9.74 0.905 9.94 2.455 ;
        RECT 5.9 1.955 6.1 2.69 ;
        RECT 12.14 2.165 12.34 2.9 ;
      LAYER Metal3 ;
        RECT 5.855 2.21 12.385 2.41 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        POLYGON 9.28 0.55 9.28 0.945 9.215 0.945 9.215 1.155 9.505 1.155 9.505 0.945 9.44 0.945 9.44 0.55 ;
        POLYGON 13.78 1.88 13.78 2.04 14.055 2.04 14.055 2.175 14.145 2.175 14.145 2.18 14.74 2.18 14.74 2.53 15.06 2.53 15.06 2.37 14.9 2.37 14.9 2.02 14.305 2.02 14.305 1.95 14.265 1.95 14.265 1.885 14.24 1.885 14.24 1.88 ;
        RECT 4.895 2.18 5.26 2.485 ;
      LAYER Metal2 ;
        RECT 9.26 0.905 9.46 2.035 ;
        RECT 4.94 1.745 5.14 2.525 ;
        RECT 14.06 1.745 14.26 2.48 ;
      LAYER Metal3 ;
        RECT 4.895 1.79 14.305 1.99 ;
    END
  END A_N
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        POLYGON 15.31 2.58 15.31 2.65 15.25 2.65 15.25 2.72 13.83 2.72 13.83 2.86 13.285 2.86 13.285 2.79 12.51 2.79 12.51 2.72 11.84 2.72 11.84 2.65 11.17 2.65 11.17 2.86 8.11 2.86 8.11 3.02 11.33 3.02 11.33 2.81 11.68 2.81 11.68 2.88 12.3 2.88 12.3 2.95 13.125 2.95 13.125 3.02 13.99 3.02 13.99 2.88 15.41 2.88 15.41 2.81 15.52 2.81 15.52 2.74 15.57 2.74 15.57 2.58 ;
    END
  END B
  PIN B_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        POLYGON 11.74 1.88 11.74 2.02 10.77 2.02 10.77 2.16 7.6 2.16 7.6 2.32 10.93 2.32 10.93 2.18 11.2 2.18 11.2 2.39 11.36 2.39 11.36 2.18 11.68 2.18 11.68 2.39 11.84 2.39 11.84 2.18 11.925 2.18 11.925 2.04 12.7 2.04 12.7 2.11 13.02 2.11 13.02 1.95 12.86 1.95 12.86 1.88 ;
    END
  END B_N
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        POLYGON 8.8 0.97 8.8 1.74 7.42 1.74 7.42 1.67 7.09 1.67 7.09 1.83 7.26 1.83 7.26 1.9 9.63 1.9 9.63 1.83 11.49 1.83 11.49 1.67 9.47 1.67 9.47 1.74 8.96 1.74 8.96 0.97 ;
        RECT 6.07 2.86 7.35 3.02 ;
    END
  END C
  PIN CO
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        POLYGON 4.845 0.35 4.845 1.34 4.88 1.34 4.88 1.74 4.495 1.74 4.495 1.67 4.16 1.67 4.16 1.6 4.02 1.6 4.02 1.39 3.595 1.39 3.595 1.11 3.425 1.11 3.425 1.04 2.72 1.04 2.72 0.71 2.78 0.71 2.78 0.45 2.62 0.45 2.62 0.55 2.56 0.55 2.56 1.2 3.265 1.2 3.265 1.27 3.435 1.27 3.435 1.55 3.86 1.55 3.86 1.76 4 1.76 4 1.83 4.335 1.83 4.335 1.9 5.04 1.9 5.04 1.18 5.005 1.18 5.005 0.35 ;
    END
  END CO
  PIN CO_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        POLYGON 5.865 0.35 5.865 0.875 5.855 0.875 5.855 1.085 5.865 1.085 5.865 1.31 6.025 1.31 6.025 1.085 6.145 1.085 6.145 0.875 6.025 0.875 6.025 0.35 ;
        RECT 3.495 0.45 3.8 0.775 ;
        POLYGON 3.455 2.205 3.455 2.23 2.315 2.23 2.315 2.39 3.455 2.39 3.455 2.415 3.745 2.415 3.745 2.205 ;
      LAYER Metal2 ;
        RECT 3.5 0.485 3.7 2.455 ;
        RECT 5.9 0.835 6.1 1.615 ;
      LAYER Metal3 ;
        RECT 3.455 1.37 6.145 1.57 ;
    END
  END CO_N
  PIN C_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        POLYGON 4.48 2.23 4.48 2.81 4.54 2.81 4.54 2.88 5.6 2.88 5.6 2.67 10.98 2.67 10.98 2.51 5.44 2.51 5.44 2.72 4.75 2.72 4.75 2.65 4.64 2.65 4.64 2.23 ;
    END
  END C_N
  PIN S
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        POLYGON 14.595 0.35 14.595 1.11 14.56 1.11 14.56 1.62 14.57 1.62 14.57 1.76 15.08 1.76 15.08 2.04 15.105 2.04 15.105 2.18 15.25 2.18 15.25 2.39 15.93 2.39 15.93 2.46 16.855 2.46 16.855 2.32 17.535 2.32 17.535 2.04 17.79 2.04 17.79 1.995 18.145 1.995 18.145 1.785 17.855 1.785 17.855 1.81 17.63 1.81 17.63 1.88 17.375 1.88 17.375 2.16 16.695 2.16 16.695 2.3 16.09 2.3 16.09 2.23 15.41 2.23 15.41 2.02 15.265 2.02 15.265 1.88 15.24 1.88 15.24 1.6 14.73 1.6 14.73 1.31 14.755 1.31 14.755 0.35 ;
        RECT 17.865 0.4 18.105 0.775 ;
      LAYER Metal2 ;
        RECT 17.9 0.485 18.1 2.035 ;
    END
  END S
  PIN S_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        POLYGON 13.575 0.35 13.575 0.875 13.535 0.875 13.535 1.085 13.575 1.085 13.575 1.31 13.735 1.31 13.735 1.085 13.825 1.085 13.825 0.875 13.735 0.875 13.735 0.35 ;
        POLYGON 16.845 0.45 16.845 0.97 16.185 0.97 16.185 0.905 15.975 0.905 15.975 1.195 16 1.195 16 1.55 16.16 1.55 16.16 1.195 16.185 1.195 16.185 1.13 16.865 1.13 16.865 1.2 17.31 1.2 17.31 1.04 17.025 1.04 17.025 0.97 17.005 0.97 17.005 0.45 ;
      LAYER Metal2 ;
        RECT 13.58 0.835 13.78 1.615 ;
        RECT 15.98 0.88 16.18 1.615 ;
      LAYER Metal3 ;
        RECT 13.535 1.37 16.225 1.57 ;
    END
  END S_N
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.21 20.16 3.51 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.15 20.16 0.15 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 7.905 0.15 8.065 1.31 ;
      RECT 11.025 0.15 11.185 1.31 ;
      POLYGON 0.46 0.35 0.46 0.61 0.615 0.61 0.615 0.705 0.825 0.705 0.825 0.415 0.8 0.415 0.8 0.41 0.62 0.41 0.62 0.35 ;
      RECT 1.03 0.35 1.19 3.21 ;
      POLYGON 1.6 0.35 1.6 0.55 1.565 0.55 1.565 1.55 1.905 1.55 1.905 1.62 2.575 1.62 2.575 1.46 2.065 1.46 2.065 1.39 1.725 1.39 1.725 0.71 1.76 0.71 1.76 0.35 ;
      POLYGON 4.335 0.35 4.335 1.31 4.495 1.31 4.495 0.705 4.665 0.705 4.665 0.415 4.495 0.415 4.495 0.35 ;
      POLYGON 5.355 0.35 5.355 1.31 5.44 1.31 5.44 1.69 5.475 1.69 5.475 1.76 6.79 1.76 6.79 1.69 6.91 1.69 6.91 1.41 7.04 1.41 7.04 1.34 7.045 1.34 7.045 0.35 6.885 0.35 6.885 1.18 6.88 1.18 6.88 1.25 6.75 1.25 6.75 1.53 6.63 1.53 6.63 1.6 5.635 1.6 5.635 1.53 5.6 1.53 5.6 1.11 5.515 1.11 5.515 0.35 ;
      POLYGON 6.375 0.35 6.375 0.875 6.335 0.875 6.335 1.085 6.375 1.085 6.375 1.31 6.535 1.31 6.535 1.085 6.625 1.085 6.625 0.875 6.535 0.875 6.535 0.35 ;
      POLYGON 7.395 0.35 7.395 0.455 7.295 0.455 7.295 0.665 7.395 0.665 7.395 1.31 7.555 1.31 7.555 0.665 7.585 0.665 7.585 0.455 7.555 0.455 7.555 0.35 ;
      POLYGON 8.415 0.35 8.415 0.875 8.255 0.875 8.255 1.085 8.415 1.085 8.415 1.31 8.575 1.31 8.575 0.35 ;
      POLYGON 10.515 0.35 10.515 0.945 10.175 0.945 10.175 1.155 10.515 1.155 10.515 1.31 10.675 1.31 10.675 0.35 ;
      POLYGON 11.535 0.35 11.535 1.31 11.695 1.31 11.695 0.705 11.865 0.705 11.865 0.415 11.695 0.415 11.695 0.35 ;
      POLYGON 12.045 0.35 12.045 1.55 12.16 1.55 12.16 1.62 12.275 1.62 12.275 1.69 14.05 1.69 14.05 1.62 14.24 1.62 14.24 1.55 14.245 1.55 14.245 0.35 14.085 0.35 14.085 1.39 14.08 1.39 14.08 1.46 13.89 1.46 13.89 1.53 12.435 1.53 12.435 1.46 12.32 1.46 12.32 1.39 12.205 1.39 12.205 0.35 ;
      POLYGON 12.555 0.35 12.555 1.31 12.715 1.31 12.715 1.085 12.865 1.085 12.865 0.875 12.715 0.875 12.715 0.35 ;
      POLYGON 13.065 0.35 13.065 1.085 13.055 1.085 13.055 1.295 13.065 1.295 13.065 1.31 13.225 1.31 13.225 1.295 13.345 1.295 13.345 1.085 13.225 1.085 13.225 0.35 ;
      POLYGON 15.105 0.35 15.105 1.085 14.975 1.085 14.975 1.295 15.105 1.295 15.105 1.31 15.265 1.31 15.265 0.35 ;
      POLYGON 15.615 0.35 15.615 0.455 15.455 0.455 15.455 0.665 15.615 0.665 15.615 1.31 15.775 1.31 15.775 0.35 ;
      POLYGON 18.375 0.35 18.375 0.55 18.31 0.55 18.31 0.97 17.61 0.97 17.61 1.25 17.77 1.25 17.77 1.13 18.47 1.13 18.47 0.71 18.535 0.71 18.535 0.35 ;
      RECT 18.945 0.35 19.105 3.21 ;
      POLYGON 19.515 0.35 19.515 0.41 19.36 0.41 19.36 0.455 19.295 0.455 19.295 0.665 19.585 0.665 19.585 0.61 19.675 0.61 19.675 0.35 ;
      RECT 2.015 0.45 2.305 0.765 ;
      RECT 2.975 0.45 3.29 0.74 ;
      POLYGON 16.335 0.45 16.335 0.71 16.455 0.71 16.455 0.775 16.665 0.775 16.665 0.485 16.495 0.485 16.495 0.45 ;
      RECT 17.355 0.45 17.665 0.745 ;
      POLYGON 16.895 1.435 16.895 1.46 16.54 1.46 16.54 1.62 16.895 1.62 16.895 1.645 17.185 1.645 17.185 1.435 ;
      POLYGON 2.755 1.74 2.755 1.81 1.825 1.81 1.825 1.785 1.535 1.785 1.535 1.995 1.825 1.995 1.825 1.97 2.915 1.97 2.915 1.9 3.595 1.9 3.595 1.74 ;
      POLYGON 6.335 2.065 6.335 2.275 6.625 2.275 6.625 2.25 6.815 2.25 6.815 2.275 7.105 2.275 7.105 2.065 6.815 2.065 6.815 2.09 6.625 2.09 6.625 2.065 ;
      POLYGON 16.455 2.655 16.455 2.72 16.335 2.72 16.335 3.01 16.495 3.01 16.495 2.945 16.665 2.945 16.665 2.655 ;
      RECT 2.015 2.695 2.305 3.01 ;
      RECT 2.975 2.695 3.29 3.01 ;
      RECT 17.355 2.695 17.665 3.01 ;
      RECT 2.62 2.75 2.78 3.21 ;
      RECT 16.845 2.75 17.005 3.21 ;
    LAYER Metal2 ;
      RECT 0.62 0.415 0.82 1.195 ;
      RECT 4.46 0.415 4.66 1.195 ;
      RECT 7.34 0.415 7.54 1.195 ;
      RECT 11.66 0.415 11.86 1.195 ;
      RECT 15.5 0.415 15.7 1.195 ;
      RECT 19.34 0.415 19.54 1.195 ;
      RECT 2.06 0.485 2.26 2.945 ;
      RECT 3.02 0.485 3.22 2.945 ;
      RECT 16.46 0.485 16.66 2.945 ;
      RECT 17.42 0.485 17.62 2.945 ;
      RECT 6.38 0.835 6.58 2.315 ;
      RECT 8.3 0.835 8.5 1.615 ;
      RECT 12.62 0.835 12.82 1.615 ;
      RECT 1.58 0.905 1.78 2.035 ;
      RECT 10.22 0.905 10.42 1.64 ;
      RECT 16.94 0.905 17.14 1.685 ;
      RECT 13.1 1.045 13.3 2.455 ;
      RECT 15.02 1.045 15.22 2.455 ;
      RECT 6.86 1.325 7.06 2.315 ;
    LAYER Metal3 ;
      RECT 0.575 0.95 1.825 1.15 ;
      RECT 4.415 0.95 7.585 1.15 ;
      RECT 11.615 0.95 15.745 1.15 ;
      RECT 16.895 0.95 19.585 1.15 ;
      RECT 6.815 1.37 8.545 1.57 ;
      RECT 10.175 1.37 12.865 1.57 ;
      RECT 13.055 2.21 15.265 2.41 ;
  END
END fa_lscvsl_1

END LIBRARY
