# written by oscvsl.lef from build/gds/buf_2.gds
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS

MACRO buf_2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN buf_2 0 0 ;
  SIZE 2.88 BY 3.36 ;
  SYMMETRY X Y ;
  SITE oscvsl_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        POLYGON 0.64 0.97 0.64 1.55 0.825 1.55 0.825 1.13 0.96 1.13 0.96 0.97 ;
    END
  END A
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.21 2.88 3.51 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.15 2.88 0.15 ;
    END
  END VSS
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        POLYGON 1.515 0.45 1.515 0.71 1.6 0.71 1.6 1.13 2.195 1.13 2.195 1.81 1.855 1.81 1.855 1.88 1.685 1.88 1.685 2.23 1.515 2.23 1.515 3.01 1.675 3.01 1.675 2.39 1.845 2.39 1.845 2.04 2.015 2.04 2.015 1.97 2.355 1.97 2.355 0.97 1.76 0.97 1.76 0.55 1.675 0.55 1.675 0.45 ;
    END
  END X
  OBS
    LAYER Metal1 ;
      RECT 1.005 0.15 1.165 0.71 ;
      RECT 2.025 0.15 2.185 0.71 ;
      POLYGON 0.495 0.45 0.495 0.55 0.24 0.55 0.24 1.97 0.495 1.97 0.495 3.01 0.655 3.01 0.655 1.97 1.09 1.97 1.09 2.04 1.47 2.04 1.47 1.88 1.25 1.88 1.25 1.55 1.505 1.55 1.505 1.48 1.98 1.48 1.98 1.32 1.345 1.32 1.345 1.39 1.09 1.39 1.09 1.81 0.4 1.81 0.4 0.71 0.655 0.71 0.655 0.45 ;
      RECT 1.005 2.25 1.165 3.21 ;
      RECT 2.025 2.25 2.185 3.21 ;
  END
END buf_2

END LIBRARY
