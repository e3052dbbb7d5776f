VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO elTAPVPWRVGND_1
  CLASS CORE WELLTAP ;
  ORIGIN 0 0 ;
  FOREIGN elTAPVPWRVGND_1 0 0 ;
  SIZE 0.46 BY 2.38 ;
  SYMMETRY X Y ;
  SITE elsite ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0 -0.24 0.46 0.24 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0 2.14 0.46 2.62 ;
    END
  END VPWR
  OBS
    LAYER li1 ;
      RECT 0 -0.085 0.46 0.605 ;
      RECT 0 1.325 0.46 2.465 ;
  END
END elTAPVPWRVGND_1
END LIBRARY
