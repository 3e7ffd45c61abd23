# QA v2 case: cell QAO (QAO.layout), pin A's only Metal1 is a 0.16 um square at (0.48, 1.47): on the x track,
# between the y tracks 1.26 and 1.68, so no track crossing lies on the pin.
# expect: lef_pin_access=1 "PIN A:" "no Metal1 track crossing"
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS

MACRO QAO
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN QAO 0 0 ;
  SIZE 0.96 BY 3.36 ;
  SYMMETRY X Y ;
  SITE yarq8t ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.4 1.39 0.56 1.55 ;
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
END QAO

END LIBRARY
