# written by oscvsl.lef from build/gds/tielo_1.gds
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS

MACRO tielo_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN tielo_1 0 0 ;
  SIZE 1.44 BY 3.36 ;
  SYMMETRY X Y ;
  SITE oscvsl_site ;
  PIN L
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        POLYGON 0.92 0.35 0.92 0.71 1.12 0.71 1.12 1.13 1.28 1.13 1.28 0.55 1.08 0.55 1.08 0.35 ;
    END
  END L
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
      RECT 0.35 0.15 0.51 0.61 ;
      POLYGON 0.585 2.37 0.585 2.44 0.52 2.44 0.52 2.65 0.38 2.65 0.38 3.01 0.54 3.01 0.54 2.81 0.68 2.81 0.68 2.6 0.765 2.6 0.765 2.53 0.845 2.53 0.845 2.37 ;
      RECT 0.89 2.75 1.05 3.21 ;
  END
END tielo_1

END LIBRARY
