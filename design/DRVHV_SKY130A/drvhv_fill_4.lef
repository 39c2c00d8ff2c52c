VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO drvhv_fill_4
  CLASS CORE SPACER ;
  FOREIGN drvhv_fill_4 ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.920 BY 5.920 ;
  SYMMETRY X Y ;
  SITE drvhv_site ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 1.920 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 5.680 1.920 6.160 ;
    END
  END VPWR
END drvhv_fill_4

END LIBRARY
