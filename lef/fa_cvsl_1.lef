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
  SIZE 10.56 BY 3.36 ;
  SYMMETRY X Y ;
  SITE oscvsl_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        POLYGON 7.605 0.97 7.605 1.13 7.655 1.13 7.655 1.32 7.23 1.32 7.23 1.39 7.03 1.39 7.03 1.325 6.74 1.325 6.74 1.615 6.89 1.615 6.89 1.62 7.39 1.62 7.39 1.48 7.815 1.48 7.815 1.13 8.885 1.13 8.885 0.97 ;
        POLYGON 1.485 1.39 1.485 1.55 1.62 1.55 1.62 1.9 2.045 1.9 2.045 1.97 2.81 1.97 2.81 2.04 2.915 2.04 2.915 2.105 3.205 2.105 3.205 1.815 2.97 1.815 2.97 1.81 2.205 1.81 2.205 1.74 1.78 1.74 1.78 1.39 ;
      LAYER Metal2 ;
        POLYGON 6.74 1.325 6.74 1.615 6.785 1.615 6.785 2.935 6.74 2.935 6.74 3.225 7.03 3.225 7.03 2.935 6.985 2.935 6.985 1.615 7.03 1.615 7.03 1.325 ;
        POLYGON 2.915 1.815 2.915 2.105 2.96 2.105 2.96 2.865 2.915 2.865 2.915 3.155 3.205 3.155 3.205 2.865 3.16 2.865 3.16 2.105 3.205 2.105 3.205 1.815 ;
      LAYER Metal3 ;
        POLYGON 2.915 2.865 2.915 3.155 3.205 3.155 3.205 3.11 5.85 3.11 5.85 3.18 6.74 3.18 6.74 3.225 7.03 3.225 7.03 2.935 6.74 2.935 6.74 2.98 6.05 2.98 6.05 2.91 3.205 2.91 3.205 2.865 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        POLYGON 9.545 1.325 9.545 1.39 8.115 1.39 8.115 1.55 9.545 1.55 9.545 1.615 9.835 1.615 9.835 1.325 ;
        RECT 0.96 1.39 1.25 1.705 ;
      LAYER Metal2 ;
        POLYGON 9.545 1.325 9.545 1.615 9.59 1.615 9.59 1.885 9.545 1.885 9.545 2.175 9.835 2.175 9.835 1.885 9.79 1.885 9.79 1.615 9.835 1.615 9.835 1.325 ;
        POLYGON 0.96 1.395 0.96 1.685 1.215 1.685 1.215 1.965 1.505 1.965 1.505 1.675 1.46 1.675 1.46 1.44 1.25 1.44 1.25 1.395 ;
        POLYGON 3.425 1.675 3.425 1.965 3.47 1.965 3.47 2.375 3.425 2.375 3.425 2.665 3.715 2.665 3.715 2.375 3.67 2.375 3.67 1.965 3.715 1.965 3.715 1.675 ;
        RECT 5.04 1.955 5.33 2.665 ;
      LAYER Metal3 ;
        POLYGON 1.215 1.675 1.215 1.965 1.505 1.965 1.505 1.92 3.425 1.92 3.425 1.965 3.715 1.965 3.715 1.675 3.425 1.675 3.425 1.72 1.505 1.72 1.505 1.675 ;
        POLYGON 9.545 1.885 9.545 1.93 9.08 1.93 9.08 2 8.995 2 8.995 2.07 6.9 2.07 6.9 2 5.33 2 5.33 1.955 5.04 1.955 5.04 2.42 3.715 2.42 3.715 2.375 3.425 2.375 3.425 2.665 3.715 2.665 3.715 2.62 5.04 2.62 5.04 2.665 5.33 2.665 5.33 2.2 6.7 2.2 6.7 2.27 9.195 2.27 9.195 2.2 9.28 2.2 9.28 2.13 9.545 2.13 9.545 2.175 9.835 2.175 9.835 1.885 ;
    END
  END A_N
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.035 1.81 9.905 1.97 ;
    END
  END B
  PIN B_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.525 2.23 7.355 2.39 ;
    END
  END B_N
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.995 1.39 5.825 1.55 ;
    END
  END C
  PIN CO
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.705 0.45 0.995 0.775 ;
        POLYGON 0.45 1.675 0.45 1.965 0.515 1.965 0.515 2.23 0.16 2.23 0.16 2.445 0.11 2.445 0.11 2.735 0.4 2.735 0.4 2.67 0.6 2.67 0.6 2.88 0.77 2.88 0.77 3.01 0.93 3.01 0.93 2.72 0.76 2.72 0.76 2.3 0.675 2.3 0.675 1.965 0.74 1.965 0.74 1.675 ;
        POLYGON 1.535 2.25 1.535 2.53 2.32 2.53 2.32 2.595 2.61 2.595 2.61 2.305 2.32 2.305 2.32 2.37 1.695 2.37 1.695 2.25 ;
      LAYER Metal2 ;
        POLYGON 0.705 0.485 0.705 0.95 0.58 0.95 0.58 1.02 0.495 1.02 0.495 1.675 0.45 1.675 0.45 1.965 0.74 1.965 0.74 1.675 0.695 1.675 0.695 1.22 0.78 1.22 0.78 1.15 0.95 1.15 0.95 0.775 0.995 0.775 0.995 0.485 ;
        POLYGON 2.32 2.305 2.32 2.595 2.365 2.595 2.365 2.865 2.32 2.865 2.32 3.155 2.61 3.155 2.61 2.865 2.565 2.865 2.565 2.595 2.61 2.595 2.61 2.305 ;
        RECT 0.11 2.445 0.4 3.155 ;
      LAYER Metal3 ;
        POLYGON 0.11 2.865 0.11 3.155 0.4 3.155 0.4 3.11 2.32 3.11 2.32 3.155 2.61 3.155 2.61 2.865 2.32 2.865 2.32 2.91 0.4 2.91 0.4 2.865 ;
    END
  END CO
  PIN CO_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.725 0.45 2.015 0.775 ;
        RECT 0.96 2.21 1.25 2.525 ;
        POLYGON 2.81 2.65 2.81 2.79 2.015 2.79 2.015 2.725 1.725 2.725 1.725 3.015 2.015 3.015 2.015 2.95 2.97 2.95 2.97 2.81 3.68 2.81 3.68 2.65 ;
      LAYER Metal2 ;
        POLYGON 1.725 0.485 1.725 0.775 1.77 0.775 1.77 1.115 1.725 1.115 1.725 1.405 2.015 1.405 2.015 1.115 1.97 1.115 1.97 0.775 2.015 0.775 2.015 0.485 ;
        POLYGON 0.875 2.235 0.875 2.525 0.92 2.525 0.92 3.04 1.005 3.04 1.005 3.18 1.715 3.18 1.715 3.11 1.97 3.11 1.97 3.015 2.015 3.015 2.015 2.725 1.725 2.725 1.725 2.91 1.515 2.91 1.515 2.98 1.205 2.98 1.205 2.525 1.25 2.525 1.25 2.235 ;
      LAYER Metal3 ;
        POLYGON 1.725 1.115 1.725 1.16 1.43 1.16 1.43 1.23 0.665 1.23 0.665 1.3 0.58 1.3 0.58 1.37 0.41 1.37 0.41 2.41 0.75 2.41 0.75 2.48 0.875 2.48 0.875 2.525 1.165 2.525 1.165 2.235 0.95 2.235 0.95 2.21 0.61 2.21 0.61 1.57 0.78 1.57 0.78 1.5 0.865 1.5 0.865 1.43 1.63 1.43 1.63 1.405 2.015 1.405 2.015 1.115 ;
    END
  END CO_N
  PIN C_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.465 0.97 5.315 1.13 ;
    END
  END C_N
  PIN S
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        POLYGON 8.93 0.45 8.93 0.71 8.95 0.71 8.95 0.775 9.24 0.775 9.24 0.485 9.09 0.485 9.09 0.45 ;
        POLYGON 9.035 2.165 9.035 2.455 9.325 2.455 9.325 2.39 9.44 2.39 9.44 2.23 9.325 2.23 9.325 2.165 ;
        RECT 8.015 2.235 8.325 2.53 ;
        RECT 8.865 2.7 9.155 3.015 ;
      LAYER Metal2 ;
        POLYGON 8.95 0.485 8.95 0.775 8.995 0.775 8.995 1.08 9.08 1.08 9.08 2.165 9.035 2.165 9.035 2.63 8.995 2.63 8.995 2.7 8.91 2.7 8.91 2.725 8.865 2.725 8.865 2.84 8.26 2.84 8.26 2.525 8.305 2.525 8.305 2.235 8.015 2.235 8.015 2.525 8.06 2.525 8.06 3.04 9.11 3.04 9.11 3.015 9.155 3.015 9.155 2.9 9.195 2.9 9.195 2.83 9.28 2.83 9.28 2.455 9.325 2.455 9.325 2.165 9.28 2.165 9.28 0.88 9.24 0.88 9.24 0.485 ;
    END
  END S
  PIN S_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 7.845 0.45 8.135 0.775 ;
        POLYGON 8.525 2.165 8.525 2.455 8.59 2.455 8.59 2.46 8.675 2.46 8.675 2.51 8.835 2.51 8.835 2.25 8.815 2.25 8.815 2.165 ;
        POLYGON 7.36 2.65 7.36 2.81 7.4 2.81 7.4 2.88 7.42 2.88 7.42 2.945 7.655 2.945 7.655 2.95 7.91 2.95 7.91 3.01 8.07 3.01 8.07 2.75 7.815 2.75 7.815 2.72 7.71 2.72 7.71 2.655 7.56 2.655 7.56 2.65 ;
      LAYER Metal2 ;
        POLYGON 7.845 0.485 7.845 0.775 7.89 0.775 7.89 1.325 7.845 1.325 7.845 1.465 7.42 1.465 7.42 1.755 7.465 1.755 7.465 2.655 7.42 2.655 7.42 2.945 7.71 2.945 7.71 2.655 7.665 2.655 7.665 1.755 7.71 1.755 7.71 1.665 7.98 1.665 7.98 1.615 8.135 1.615 8.135 1.325 8.09 1.325 8.09 0.775 8.135 0.775 8.135 0.485 ;
        POLYGON 8.525 1.535 8.525 1.825 8.57 1.825 8.57 2.165 8.525 2.165 8.525 2.455 8.815 2.455 8.815 2.165 8.77 2.165 8.77 1.825 8.815 1.825 8.815 1.535 ;
      LAYER Metal3 ;
        POLYGON 7.845 1.325 7.845 1.465 7.42 1.465 7.42 1.755 7.71 1.755 7.71 1.71 8.525 1.71 8.525 1.825 8.815 1.825 8.815 1.535 8.77 1.535 8.77 1.51 8.175 1.51 8.175 1.44 8.135 1.44 8.135 1.325 ;
    END
  END S_N
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.21 10.56 3.51 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.15 10.56 0.15 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 3.83 0.15 3.99 0.71 ;
      RECT 5.36 0.15 5.52 0.71 ;
      RECT 0.195 0.415 0.485 0.73 ;
      RECT 2.235 0.415 2.525 0.73 ;
      RECT 2.745 0.415 3.035 0.73 ;
      RECT 4.275 0.415 4.565 0.73 ;
      RECT 4.785 0.415 5.075 0.73 ;
      POLYGON 6.23 0.415 6.23 0.705 6.38 0.705 6.38 0.71 6.54 0.71 6.54 0.45 6.52 0.45 6.52 0.415 ;
      RECT 7.335 0.415 7.625 0.73 ;
      RECT 8.355 0.415 8.645 0.73 ;
      POLYGON 9.46 0.415 9.46 0.45 9.44 0.45 9.44 0.71 9.6 0.71 9.6 0.705 9.75 0.705 9.75 0.415 ;
      POLYGON 10.14 0.415 10.14 0.45 9.95 0.45 9.95 0.71 10.11 0.71 10.11 0.705 10.43 0.705 10.43 0.415 ;
      RECT 1.215 0.45 1.505 0.775 ;
      RECT 3.255 0.45 3.545 0.775 ;
      POLYGON 5.87 0.45 5.87 0.555 5.72 0.555 5.72 0.845 6.01 0.845 6.01 0.78 6.03 0.78 6.03 0.45 ;
      RECT 6.825 0.45 7.115 0.775 ;
      RECT 1.28 2.75 1.44 3.21 ;
      RECT 8.42 2.75 8.58 3.21 ;
    LAYER Metal2 ;
      POLYGON 0.155 0.11 0.155 0.135 0.11 0.135 0.11 0.425 0.155 0.425 0.155 0.66 0.195 0.66 0.195 0.705 0.485 0.705 0.485 0.415 0.4 0.415 0.4 0.135 0.355 0.135 0.355 0.11 ;
      POLYGON 4.32 0.18 4.32 0.415 4.275 0.415 4.275 0.845 4.565 0.845 4.565 0.415 4.52 0.415 4.52 0.18 ;
      POLYGON 3.255 0.205 3.255 0.775 3.3 0.775 3.3 0.87 3.5 0.87 3.5 0.775 3.545 0.775 3.545 0.205 ;
      POLYGON 2.79 0.25 2.79 0.415 2.745 0.415 2.745 0.915 3.035 0.915 3.035 0.415 2.99 0.415 2.99 0.25 ;
      POLYGON 7.335 0.345 7.335 0.705 7.38 0.705 7.38 1.08 7.58 1.08 7.58 0.705 7.625 0.705 7.625 0.345 ;
      POLYGON 9.46 0.345 9.46 0.705 9.505 0.705 9.505 1.01 9.705 1.01 9.705 0.705 9.75 0.705 9.75 0.345 ;
      POLYGON 2.235 0.415 2.235 0.705 2.28 0.705 2.28 1.115 2.235 1.115 2.235 1.405 2.525 1.405 2.525 1.115 2.48 1.115 2.48 0.705 2.525 0.705 2.525 0.415 ;
      RECT 4.785 0.415 5.5 1.125 ;
      RECT 6.23 0.415 6.52 1.195 ;
      POLYGON 6.825 0.415 6.825 0.775 6.87 0.775 6.87 1.08 7.07 1.08 7.07 0.775 7.115 0.775 7.115 0.415 ;
      RECT 8.355 0.415 8.645 1.125 ;
      POLYGON 10.14 0.415 10.14 0.705 10.185 0.705 10.185 2.585 10.14 2.585 10.14 2.875 10.43 2.875 10.43 2.585 10.385 2.585 10.385 0.705 10.43 0.705 10.43 0.415 ;
      POLYGON 1.215 0.485 1.215 0.915 1.26 0.915 1.26 1.15 1.46 1.15 1.46 0.915 1.505 0.915 1.505 0.485 ;
      POLYGON 3.765 0.555 3.765 0.845 3.81 0.845 3.81 1.115 3.765 1.115 3.765 1.405 4.055 1.405 4.055 1.115 4.01 1.115 4.01 0.845 4.055 0.845 4.055 0.555 ;
      POLYGON 5.72 0.555 5.72 0.845 5.765 0.845 5.765 1.465 5.72 1.465 5.72 1.755 6.01 1.755 6.01 1.465 5.965 1.465 5.965 0.845 6.01 0.845 6.01 0.555 ;
      POLYGON 6.23 1.465 6.23 1.755 6.275 1.755 6.275 2.445 6.23 2.445 6.23 2.735 6.52 2.735 6.52 2.445 6.475 2.445 6.475 1.755 6.52 1.755 6.52 1.465 ;
    LAYER Metal3 ;
      POLYGON 2.365 0.11 2.365 0.18 0.4 0.18 0.4 0.135 0.11 0.135 0.11 0.425 0.4 0.425 0.4 0.38 2.565 0.38 2.565 0.31 3.215 0.31 3.215 0.38 3.255 0.38 3.255 0.495 3.545 0.495 3.545 0.205 3.5 0.205 3.5 0.18 3.415 0.18 3.415 0.11 ;
      POLYGON 7.335 0.345 7.335 0.635 7.625 0.635 7.625 0.59 9.46 0.59 9.46 0.635 9.75 0.635 9.75 0.345 9.46 0.345 9.46 0.39 7.625 0.39 7.625 0.345 ;
      POLYGON 5.21 0.415 5.21 0.835 4.785 0.835 4.785 1.125 5.5 1.125 5.5 1.08 5.54 1.08 5.54 0.88 5.5 0.88 5.5 0.66 6.825 0.66 6.825 0.705 7.115 0.705 7.115 0.415 6.825 0.415 6.825 0.46 5.5 0.46 5.5 0.415 ;
      POLYGON 3.765 0.555 3.765 0.845 4.055 0.845 4.055 0.8 4.275 0.8 4.275 0.845 4.565 0.845 4.565 0.555 4.275 0.555 4.275 0.6 4.055 0.6 4.055 0.555 ;
      POLYGON 1.215 0.625 1.215 0.915 1.505 0.915 1.505 0.87 2.745 0.87 2.745 0.915 3.035 0.915 3.035 0.625 2.745 0.625 2.745 0.67 1.505 0.67 1.505 0.625 ;
      POLYGON 8.355 0.835 8.355 0.88 7.465 0.88 7.465 0.95 6.52 0.95 6.52 0.905 6.23 0.905 6.23 1.195 6.52 1.195 6.52 1.15 7.665 1.15 7.665 1.08 8.355 1.08 8.355 1.125 8.645 1.125 8.645 0.835 ;
      POLYGON 2.235 1.115 2.235 1.405 2.525 1.405 2.525 1.36 3.765 1.36 3.765 1.405 4.055 1.405 4.055 1.115 3.765 1.115 3.765 1.16 2.525 1.16 2.525 1.115 ;
      POLYGON 5.72 1.465 5.72 1.755 6.01 1.755 6.01 1.71 6.23 1.71 6.23 1.755 6.52 1.755 6.52 1.465 6.23 1.465 6.23 1.51 6.01 1.51 6.01 1.465 ;
      POLYGON 6.23 2.445 6.23 2.735 6.52 2.735 6.52 2.69 8.4 2.69 8.4 2.76 9.165 2.76 9.165 2.83 10.14 2.83 10.14 2.875 10.43 2.875 10.43 2.585 10.14 2.585 10.14 2.63 9.365 2.63 9.365 2.56 8.6 2.56 8.6 2.49 6.52 2.49 6.52 2.445 ;
  END
END fa_cvsl_1

END LIBRARY
