VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO drvhv_nand2_1
  CLASS CORE ;
  FOREIGN drvhv_nand2_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 3.840 BY 5.920 ;
  SYMMETRY X Y ;
  SITE drvhv_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.095 2.560 1.305 3.290 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.055 2.560 2.265 3.290 ;
    END
  END B
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 3.840 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 3.840 3.200 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 3.200 3.840 5.935 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 5.680 3.840 6.160 ;
    END
  END VPWR
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 3.015 1.235 3.225 5.340 ;
    END
  END Y
  OBS
    LAYER li1 ;
      RECT 0.100 -0.105 3.740 0.105 ;
      RECT 0.615 0.000 0.825 2.305 ;
      RECT 1.575 1.215 1.785 2.305 ;
      RECT 2.535 1.215 2.745 2.305 ;
      RECT 0.615 3.550 0.825 5.920 ;
      RECT 1.575 3.550 1.785 5.360 ;
      RECT 2.535 3.550 2.745 5.920 ;
      RECT 0.100 5.815 3.740 6.025 ;
    LAYER met1 ;
      RECT 2.475 1.280 3.285 1.990 ;
      RECT 1.515 3.920 3.285 4.630 ;
  END
END drvhv_nand2_1

END LIBRARY
