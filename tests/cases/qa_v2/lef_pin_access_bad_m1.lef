# QA v2 case: an OBS Metal1 rectangle 0.18 um (M1.b, legal beside the pin) right of pin B's square:
# the Via1's Metal1 pad at B's only crossing (1.44, 1.68) overhangs the 0.16 um square by 25 nm (65 nm turned)
# and would come 155 nm (115 nm) from it.
# expect: lef_pin_access=1 "PIN B:" "M1.b"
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
      RECT 1.7 1.5 1.86 1.86 ;
    LAYER Metal2 ;
      RECT 1.36 0.4 1.52 1 ;
    LAYER Via1 ;
      RECT 1.345 0.605 1.535 0.795 ;
  END
END QAC

END LIBRARY
