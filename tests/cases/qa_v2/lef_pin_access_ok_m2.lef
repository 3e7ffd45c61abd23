# QA v2 case: cell QAM (QAM.layout), pin A's one track crossing (0.48, 1.26) is 10 nm short of V1.b from the
# cell's own cut (OBS Via1), but its PORT Metal2 crosses the track x = 0.48: reached on Metal2.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS

MACRO QAM
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN QAM 0 0 ;
  SIZE 0.96 BY 3.36 ;
  SYMMETRY X Y ;
  SITE yarq8t ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.4 1.15 0.795 1.37 ;
      LAYER Metal2 ;
        RECT 0.38 1.16 0.795 1.36 ;
    END
  END A
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.22 0.96 3.5 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.14 0.96 0.14 ;
    END
  END VSS
  OBS
    LAYER Via1 ;
      RECT 0.585 1.165 0.775 1.355 ;
  END
END QAM

END LIBRARY
