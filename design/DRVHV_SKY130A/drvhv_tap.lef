VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO drvhv_tap
  CLASS CORE WELLTAP ;
  FOREIGN drvhv_tap ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.440 BY 5.920 ;
  SYMMETRY X Y ;
  SITE drvhv_site ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 1.440 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 5.680 1.440 6.160 ;
    END
  END VPWR
  OBS
    LAYER li1 ;
      RECT 0.100 -0.105 1.340 0.105 ;
      RECT 0.355 0.000 1.085 0.765 ;
      RECT 0.535 4.795 0.905 5.920 ;
      RECT 0.100 5.815 1.340 6.025 ;
  END
END drvhv_tap

END LIBRARY
