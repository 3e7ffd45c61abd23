# QA v2 case: clean abstract drawn 0.48 um left of the GDS: ORIGIN 0.48 0 and FOREIGN QAC -0.48 0 put it back.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS

MACRO QAC
  CLASS CORE ;
  ORIGIN 0.48 0 ;
  FOREIGN QAC -0.48 0 ;
  SIZE 1.92 BY 3.36 ;
  SYMMETRY X Y ;
  SITE yarq8t ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT -0.08 1.18 0.08 1.34 ;
        RECT -0.08 1.34 0.08 1.6 ;
        RECT -0.08 1.6 0.08 1.76 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.88 1.6 1.04 1.76 ;
    END
  END B
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.4 0.76 0.56 0.92 ;
        RECT 0.4 0.92 0.56 2.02 ;
        RECT 0.4 2.02 0.56 2.18 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT -0.48 3.22 1.44 3.5 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT -0.48 -0.14 1.44 0.14 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.88 0.4 1.04 1 ;
      RECT 0.88 2.1 1.04 3.22 ;
    LAYER Metal2 ;
      RECT 0.88 0.4 1.04 1 ;
    LAYER Via1 ;
      RECT 0.865 0.605 1.055 0.795 ;
  END
END QAC

END LIBRARY
