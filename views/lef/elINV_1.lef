VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO elINV_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN elINV_1 0 0 ;
  SIZE 1.38 BY 2.38 ;
  SYMMETRY X Y ;
  SITE elsite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.145 0.715 0.895 1.325 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.64 0.295 1.235 0.465 ;
        RECT 1.065 0.295 1.235 2.085 ;
        RECT 0.64 1.575 1.235 2.085 ;
    END
  END Y
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0 -0.24 1.38 0.24 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0 2.14 1.38 2.62 ;
    END
  END VPWR
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.19 1.06 1.57 2.57 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0 0 1.38 1.06 ;
    END
  END VNB
  OBS
    LAYER li1 ;
      RECT 0 -0.085 1.38 0.085 ;
      RECT 0.26 0.085 0.43 0.545 ;
      RECT 0 2.295 1.38 2.465 ;
      RECT 0.26 1.495 0.43 2.295 ;
  END
END elINV_1
END LIBRARY
