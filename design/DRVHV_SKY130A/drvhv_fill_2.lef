VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO drvhv_fill_2
  CLASS CORE SPACER ;
  FOREIGN drvhv_fill_2 ;
  ORIGIN 0.000 0.000 ;
  SIZE 0.960 BY 5.920 ;
  SYMMETRY X Y ;
  SITE drvhv_site ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 0.960 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 5.680 0.960 6.160 ;
    END
  END VPWR
END drvhv_fill_2

END LIBRARY
