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
        POLYGON 7.605 0.97 7.605 1.11 7.57 1.11 7.57 1.18 6.38 1.18 6.38 1.325 6.315 1.325 6.315 1.615 6.605 1.615 6.605 1.34 7.73 1.34 7.73 1.27 7.9 1.27 7.9 1.13 8.885 1.13 8.885 0.97 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        POLYGON 8.27 1.325 8.27 1.39 8.115 1.39 8.115 1.55 8.27 1.55 8.27 1.615 8.56 1.615 8.56 1.55 9.395 1.55 9.395 1.39 8.56 1.39 8.56 1.325 ;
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
        POLYGON 0.16 2.65 0.16 2.81 0.175 2.81 0.175 2.95 0.195 2.95 0.195 3.015 0.43 3.015 0.43 3.02 0.93 3.02 0.93 2.75 0.77 2.75 0.77 2.79 0.485 2.79 0.485 2.725 0.335 2.725 0.335 2.65 ;
    END
  END CO
  PIN CO_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        POLYGON 2.045 2.65 2.045 2.725 1.98 2.725 1.98 2.75 1.79 2.75 1.79 3.02 2.205 3.02 2.205 3.015 2.27 3.015 2.27 2.81 2.72 2.81 2.72 2.65 ;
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
        POLYGON 9.035 2.165 9.035 2.455 9.325 2.455 9.325 2.39 9.44 2.39 9.44 2.23 9.325 2.23 9.325 2.165 ;
    END
  END S
  PIN S_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        POLYGON 7.36 2.65 7.36 2.81 7.4 2.81 7.4 2.95 7.505 2.95 7.505 3.015 7.57 3.015 7.57 3.02 8.07 3.02 8.07 2.75 7.795 2.75 7.795 2.725 7.56 2.725 7.56 2.65 ;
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
      POLYGON 3.34 0.345 3.34 0.41 3.32 0.41 3.32 0.71 3.48 0.71 3.48 0.635 3.63 0.635 3.63 0.345 ;
      POLYGON 5.72 0.345 5.72 0.635 5.87 0.635 5.87 0.71 6.03 0.71 6.03 0.41 6.01 0.41 6.01 0.345 ;
      POLYGON 6.74 0.345 6.74 0.635 6.89 0.635 6.89 0.71 7.05 0.71 7.05 0.41 7.03 0.41 7.03 0.345 ;
      POLYGON 8.78 0.345 8.78 0.635 8.93 0.635 8.93 0.71 9.09 0.71 9.09 0.41 9.07 0.41 9.07 0.345 ;
      RECT 1.725 0.415 2.015 0.73 ;
      RECT 2.235 0.415 2.525 0.73 ;
      POLYGON 2.83 0.415 2.83 0.45 2.81 0.45 2.81 0.71 2.97 0.71 2.97 0.705 3.12 0.705 3.12 0.415 ;
      RECT 4.275 0.415 4.565 0.73 ;
      POLYGON 4.87 0.415 4.87 0.45 4.85 0.45 4.85 0.71 5.01 0.71 5.01 0.705 5.16 0.705 5.16 0.415 ;
      POLYGON 8.27 0.415 8.27 0.705 8.42 0.705 8.42 0.71 8.58 0.71 8.58 0.45 8.56 0.45 8.56 0.415 ;
      POLYGON 9.29 0.415 9.29 0.705 9.44 0.705 9.44 0.71 9.6 0.71 9.6 0.45 9.58 0.45 9.58 0.415 ;
      POLYGON 0.26 0.45 0.26 0.485 0.11 0.485 0.11 0.775 0.4 0.775 0.4 0.71 0.42 0.71 0.42 0.45 ;
      POLYGON 0.77 0.45 0.77 0.485 0.62 0.485 0.62 0.775 0.91 0.775 0.91 0.71 0.93 0.71 0.93 0.45 ;
      RECT 1.215 0.45 1.505 0.78 ;
      POLYGON 6.38 0.45 6.38 0.485 6.23 0.485 6.23 0.775 6.52 0.775 6.52 0.71 6.54 0.71 6.54 0.45 ;
      POLYGON 7.4 0.45 7.4 0.485 7.25 0.485 7.25 0.775 7.54 0.775 7.54 0.71 7.56 0.71 7.56 0.45 ;
      POLYGON 7.91 0.45 7.91 0.485 7.76 0.485 7.76 0.775 8.05 0.775 8.05 0.71 8.07 0.71 8.07 0.45 ;
      POLYGON 9.95 0.45 9.95 0.71 9.97 0.71 9.97 0.775 10.26 0.775 10.26 0.485 10.11 0.485 10.11 0.45 ;
      POLYGON 0.77 1.32 0.77 1.605 0.705 1.605 0.705 1.895 0.995 1.895 0.995 1.55 1.235 1.55 1.235 1.39 1.185 1.39 1.185 1.32 ;
      POLYGON 1.45 1.39 1.45 1.76 1.535 1.76 1.535 1.97 3.085 1.97 3.085 2.035 3.375 2.035 3.375 1.745 3.085 1.745 3.085 1.81 1.695 1.81 1.695 1.55 1.745 1.55 1.745 1.39 ;
      POLYGON 8.015 2.165 8.015 2.455 8.165 2.455 8.165 2.51 8.325 2.51 8.325 2.23 8.305 2.23 8.305 2.165 ;
      RECT 0.96 2.235 1.25 2.55 ;
      RECT 1.47 2.235 1.76 2.55 ;
      RECT 8.525 2.235 8.835 2.53 ;
      RECT 8.93 2.725 9.24 3.02 ;
      RECT 1.28 2.75 1.44 3.21 ;
      RECT 8.42 2.75 8.58 3.21 ;
    LAYER Metal2 ;
      POLYGON 2.28 0.11 2.28 0.135 2.235 0.135 2.235 0.705 2.525 0.705 2.525 0.135 2.48 0.135 2.48 0.11 ;
      RECT 4.275 0.135 4.565 0.705 ;
      RECT 7.25 0.205 7.54 0.775 ;
      POLYGON 9.29 0.205 9.29 0.705 9.335 0.705 9.335 0.8 9.535 0.8 9.535 0.705 9.58 0.705 9.58 0.205 ;
      RECT 0.11 0.275 0.4 0.775 ;
      RECT 4.87 0.275 5.16 0.775 ;
      RECT 6.74 0.275 7.03 0.775 ;
      POLYGON 3.385 0.32 3.385 0.345 3.34 0.345 3.34 0.635 3.425 0.635 3.425 0.915 3.715 0.915 3.715 0.625 3.67 0.625 3.67 0.32 ;
      POLYGON 8.825 0.32 8.825 0.345 8.78 0.345 8.78 0.985 9.07 0.985 9.07 0.345 9.025 0.345 9.025 0.32 ;
      POLYGON 5.72 0.345 5.72 0.39 5.68 0.39 5.68 2.865 5.635 2.865 5.635 3.155 5.925 3.155 5.925 2.865 5.88 2.865 5.88 0.635 6.01 0.635 6.01 0.345 ;
      POLYGON 1.725 0.415 1.725 0.705 1.77 0.705 1.77 1.22 1.94 1.22 1.94 1.99 2.025 1.99 2.025 2.725 1.98 2.725 1.98 3.225 2.27 3.225 2.27 2.725 2.225 2.725 2.225 1.79 2.14 1.79 2.14 1.02 1.97 1.02 1.97 0.705 2.015 0.705 2.015 0.415 ;
      POLYGON 2.83 0.415 2.83 0.705 2.875 0.705 2.875 1.08 2.915 1.08 2.915 1.405 3.205 1.405 3.205 1.115 3.16 1.115 3.16 0.88 3.12 0.88 3.12 0.415 ;
      POLYGON 8.27 0.415 8.27 0.985 8.315 0.985 8.315 1.01 8.515 1.01 8.515 0.985 8.56 0.985 8.56 0.415 ;
      POLYGON 0.62 0.485 0.62 0.775 0.665 0.775 0.665 1.045 0.62 1.045 0.62 1.115 0.195 1.115 0.195 1.405 0.24 1.405 0.24 2.165 0.195 2.165 0.195 2.455 0.24 2.455 0.24 2.725 0.195 2.725 0.195 3.015 0.485 3.015 0.485 2.725 0.44 2.725 0.44 2.455 0.485 2.455 0.485 2.165 0.44 2.165 0.44 1.405 0.485 1.405 0.485 1.335 0.91 1.335 0.91 1.045 0.865 1.045 0.865 0.775 0.91 0.775 0.91 0.485 ;
      POLYGON 1.215 0.485 1.215 0.775 1.26 0.775 1.26 1.115 1.215 1.115 1.215 1.405 1.505 1.405 1.505 1.115 1.46 1.115 1.46 0.775 1.505 0.775 1.505 0.485 ;
      POLYGON 6.23 0.485 6.23 1.055 6.275 1.055 6.275 1.08 6.475 1.08 6.475 1.055 6.52 1.055 6.52 0.485 ;
      POLYGON 7.76 0.485 7.76 0.95 7.72 0.95 7.72 1.16 7.635 1.16 7.635 1.79 7.55 1.79 7.55 1.815 7.505 1.815 7.505 2.105 7.55 2.105 7.55 2.725 7.505 2.725 7.505 3.015 7.795 3.015 7.795 2.725 7.75 2.725 7.75 2.105 7.795 2.105 7.795 1.99 7.835 1.99 7.835 1.36 7.92 1.36 7.92 1.15 8.005 1.15 8.005 0.775 8.05 0.775 8.05 0.485 ;
      POLYGON 9.97 0.485 9.97 0.775 10.015 0.775 10.015 2.935 9.97 2.935 9.97 3.225 10.26 3.225 10.26 2.935 10.215 2.935 10.215 0.775 10.26 0.775 10.26 0.485 ;
      POLYGON 9.46 1.045 9.46 1.335 9.59 1.335 9.59 2.375 9.325 2.375 9.325 2.165 9.035 2.165 9.035 2.7 8.995 2.7 8.995 2.725 8.95 2.725 8.95 3.015 9.24 3.015 9.24 2.9 9.28 2.9 9.28 2.665 9.75 2.665 9.75 2.62 9.79 2.62 9.79 1.09 9.75 1.09 9.75 1.045 ;
      POLYGON 6.36 1.3 6.36 1.325 6.315 1.325 6.315 1.895 6.605 1.895 6.605 1.325 6.56 1.325 6.56 1.3 ;
      POLYGON 6.825 1.325 6.825 1.615 6.87 1.615 6.87 2.095 6.825 2.095 6.825 2.385 7.115 2.385 7.115 2.095 7.07 2.095 7.07 1.615 7.115 1.615 7.115 1.325 ;
      RECT 8.27 1.325 8.73 1.64 ;
      RECT 0.705 1.58 1.08 1.965 ;
      RECT 3.085 1.65 3.375 2.15 ;
      POLYGON 2.49 1.885 2.49 2.175 2.535 2.175 2.535 2.515 2.49 2.515 2.49 2.805 2.78 2.805 2.78 2.515 2.735 2.515 2.735 2.175 2.78 2.175 2.78 1.885 ;
      RECT 8.525 1.885 8.815 2.525 ;
      POLYGON 8.06 2.07 8.06 2.165 8.015 2.165 8.015 2.665 8.305 2.665 8.305 2.165 8.26 2.165 8.26 2.07 ;
      RECT 5.04 2.095 5.33 2.805 ;
      RECT 1.47 2.165 1.76 2.695 ;
      POLYGON 0.92 2.21 0.92 2.935 0.875 2.935 0.875 3.225 1.165 3.225 1.165 2.935 1.12 2.935 1.12 2.525 1.25 2.525 1.25 2.235 1.205 2.235 1.205 2.21 ;
    LAYER Metal3 ;
      POLYGON 2.235 0.135 2.235 0.425 2.525 0.425 2.525 0.38 4.275 0.38 4.275 0.425 4.565 0.425 4.565 0.135 4.275 0.135 4.275 0.18 2.525 0.18 2.525 0.135 ;
      POLYGON 7.25 0.205 7.25 0.495 7.54 0.495 7.54 0.45 9.29 0.45 9.29 0.495 9.58 0.495 9.58 0.205 9.29 0.205 9.29 0.25 7.54 0.25 7.54 0.205 ;
      POLYGON 4.87 0.275 4.87 0.565 5.16 0.565 5.16 0.52 6.74 0.52 6.74 0.565 7.03 0.565 7.03 0.275 6.74 0.275 6.74 0.32 5.16 0.32 5.16 0.275 ;
      POLYGON 0.11 0.485 0.11 0.775 0.4 0.775 0.4 0.73 1.685 0.73 1.685 0.87 3.425 0.87 3.425 0.915 3.715 0.915 3.715 0.625 3.425 0.625 3.425 0.67 1.885 0.67 1.885 0.53 0.4 0.53 0.4 0.485 ;
      POLYGON 8.27 0.695 8.27 0.74 7.21 0.74 7.21 0.81 6.52 0.81 6.52 0.765 6.23 0.765 6.23 1.055 6.52 1.055 6.52 1.01 7.41 1.01 7.41 0.94 8.27 0.94 8.27 0.985 8.56 0.985 8.56 0.695 ;
      POLYGON 8.78 0.695 8.78 0.985 9.07 0.985 9.07 0.94 9.46 0.94 9.46 1.335 9.75 1.335 9.75 1.29 9.79 1.29 9.79 0.74 9.07 0.74 9.07 0.695 ;
      POLYGON 0.62 1.045 0.62 1.09 0.24 1.09 0.24 1.115 0.195 1.115 0.195 1.405 0.485 1.405 0.485 1.335 0.91 1.335 0.91 1.045 ;
      POLYGON 1.215 1.115 1.215 1.405 1.505 1.405 1.505 1.36 2.915 1.36 2.915 1.405 3.205 1.405 3.205 1.115 2.915 1.115 2.915 1.16 1.505 1.16 1.505 1.115 ;
      POLYGON 6.825 1.325 6.825 1.615 7.115 1.615 7.115 1.57 8.27 1.57 8.27 1.615 8.56 1.615 8.56 1.325 8.27 1.325 8.27 1.37 7.115 1.37 7.115 1.325 ;
      POLYGON 6.315 1.605 6.315 1.65 3.13 1.65 3.13 1.675 3.085 1.675 3.085 1.965 3.375 1.965 3.375 1.85 6.315 1.85 6.315 1.895 6.605 1.895 6.605 1.605 ;
      POLYGON 0.705 1.675 0.705 1.965 0.995 1.965 0.995 1.92 1.94 1.92 1.94 1.99 2.025 1.99 2.025 2.13 2.49 2.13 2.49 2.175 2.78 2.175 2.78 1.885 2.49 1.885 2.49 1.93 2.225 1.93 2.225 1.79 2.14 1.79 2.14 1.72 0.995 1.72 0.995 1.675 ;
      POLYGON 7.505 1.815 7.505 2.105 7.795 2.105 7.795 2.06 8.485 2.06 8.485 2.13 8.525 2.13 8.525 2.175 8.815 2.175 8.815 1.885 8.685 1.885 8.685 1.86 7.795 1.86 7.795 1.815 ;
      POLYGON 5.04 2.095 5.04 2.56 2.78 2.56 2.78 2.515 2.49 2.515 2.49 2.805 2.78 2.805 2.78 2.76 5.04 2.76 5.04 2.805 5.33 2.805 5.33 2.34 6.825 2.34 6.825 2.385 7.115 2.385 7.115 2.095 6.825 2.095 6.825 2.14 5.33 2.14 5.33 2.095 ;
      POLYGON 0.195 2.165 0.195 2.455 0.485 2.455 0.485 2.41 1.47 2.41 1.47 2.455 1.76 2.455 1.76 2.165 1.47 2.165 1.47 2.21 0.485 2.21 0.485 2.165 ;
      POLYGON 8.015 2.375 8.015 2.665 8.305 2.665 8.305 2.62 9.035 2.62 9.035 2.665 9.75 2.665 9.75 2.375 9.035 2.375 9.035 2.42 8.305 2.42 8.305 2.375 ;
      POLYGON 5.635 2.865 5.635 3.155 5.925 3.155 5.925 3.11 7.72 3.11 7.72 3.18 9.97 3.18 9.97 3.225 10.26 3.225 10.26 2.935 9.97 2.935 9.97 2.98 7.92 2.98 7.92 2.91 5.925 2.91 5.925 2.865 ;
      POLYGON 0.875 2.935 0.875 3.225 1.165 3.225 1.165 3.18 1.98 3.18 1.98 3.225 2.27 3.225 2.27 2.935 1.98 2.935 1.98 2.98 1.165 2.98 1.165 2.935 ;
  END
END fa_cvsl_1

END LIBRARY
