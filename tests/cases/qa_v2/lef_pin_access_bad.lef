# QA v2 case: an OBS Metal2 rectangle over pin A's whole span (x 0.33-0.63, y 1.0-2.0): a Via1 fits at A's
# crossings (0.48, 1.26) and (0.48, 1.68), but no Metal2 pad on the x = 0.48 track keeps M2.b from it.
# Y's track (x 0.96) stays 0.23 um from it (>= M2.b), B's is far.
# expect: lef_pin_access=1 "PIN A:" "Metal2 pad"
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS

MACRO QAC
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN QAC 0 0 ;
  SIZE 1.92 BY 3.36 ;
  SYMMETRY X Y ;
  SITE yarq8t ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.4 1.18 0.56 1.34 ;
        RECT 0.4 1.34 0.56 1.6 ;
        RECT 0.4 1.6 0.56 1.76 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.36 1.6 1.52 1.76 ;
    END
  END B
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.88 0.76 1.04 0.92 ;
        RECT 0.88 0.92 1.04 2.02 ;
        RECT 0.88 2.02 1.04 2.18 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.22 1.92 3.5 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.14 1.92 0.14 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.36 0.4 1.52 1 ;
      RECT 1.36 2.1 1.52 3.22 ;
    LAYER Metal2 ;
      RECT 1.36 0.4 1.52 1 ;
      RECT 0.33 1 0.63 2 ;
    LAYER Via1 ;
      RECT 1.345 0.605 1.535 0.795 ;
  END
END QAC

END LIBRARY
