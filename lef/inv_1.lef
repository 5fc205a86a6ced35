# written by oscvsl.lef from build/gds/inv_1.gds
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS

MACRO inv_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN inv_1 0 0 ;
  SIZE 1.44 BY 3.36 ;
  SYMMETRY X Y ;
  SITE oscvsl_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.64 0.97 0.8 1.55 ;
    END
  END A
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.21 1.44 3.51 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.15 1.44 0.15 ;
    END
  END VSS
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        POLYGON 0.895 0.45 0.895 0.71 1.12 0.71 1.12 2.23 0.895 2.23 0.895 3.01 1.055 3.01 1.055 2.39 1.31 2.39 1.31 0.55 1.055 0.55 1.055 0.45 ;
    END
  END Y
  OBS
    LAYER Metal1 ;
      RECT 0.385 0.15 0.545 0.71 ;
      RECT 0.385 2.25 0.545 3.21 ;
  END
END inv_1

END LIBRARY
