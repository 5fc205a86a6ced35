# written by oscvsl.lef from build/gds/tiehi_1.gds
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS

MACRO tiehi_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN tiehi_1 0 0 ;
  SIZE 1.44 BY 3.36 ;
  SYMMETRY X Y ;
  SITE oscvsl_site ;
  PIN H
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        POLYGON 1.12 2.23 1.12 2.65 0.89 2.65 0.89 3.01 1.05 3.01 1.05 2.81 1.28 2.81 1.28 2.23 ;
    END
  END H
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
  OBS
    LAYER Metal1 ;
      RECT 0.92 0.15 1.08 0.61 ;
      POLYGON 0.35 0.35 0.35 0.71 0.52 0.71 0.52 0.92 0.585 0.92 0.585 0.99 0.845 0.99 0.845 0.83 0.795 0.83 0.795 0.76 0.68 0.76 0.68 0.55 0.51 0.55 0.51 0.35 ;
      RECT 0.38 2.75 0.54 3.21 ;
  END
END tiehi_1

END LIBRARY
