VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO drvhv_tiehi
  CLASS CORE ;
  FOREIGN drvhv_tiehi ;
  ORIGIN 0.000 0.000 ;
  SIZE 2.400 BY 5.920 ;
  SYMMETRY X Y ;
  SITE drvhv_site ;
  PIN HI
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.575 3.550 1.785 5.360 ;
    END
  END HI
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 2.400 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 2.400 3.200 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 3.200 2.400 5.935 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 5.680 2.400 6.160 ;
    END
  END VPWR
  OBS
    LAYER li1 ;
      RECT 0.100 -0.105 2.300 0.105 ;
      RECT 0.615 0.000 0.825 2.305 ;
      RECT 1.575 1.215 1.785 2.810 ;
      RECT 1.095 2.220 1.305 3.290 ;
      RECT 0.615 3.550 0.825 5.920 ;
      RECT 0.100 5.815 2.300 6.025 ;
    LAYER met1 ;
      RECT 1.035 2.160 1.845 2.870 ;
  END
END drvhv_tiehi

END LIBRARY
