# QA v2 case: lef_pin_access_ok_m2.lef with Metal2 obstructions above and below: every Metal2 pad of
# minimum area (0.72 um long) along the track x = 0.48 through the PORT Metal2 comes within M2.b of one of
# them (room between them: 0.26 um).
# expect: lef_pin_access=1 "PIN A:" "V1.b"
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
    LAYER Metal2 ;
      RECT 0.38 0.72 0.58 0.92 ;
      RECT 0.38 1.6 0.58 1.8 ;
    LAYER Via1 ;
      RECT 0.585 1.165 0.775 1.355 ;
  END
END QAM

END LIBRARY
