VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO drvhv_nor2_1
  CLASS CORE ;
  FOREIGN drvhv_nor2_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 5.760 BY 5.920 ;
  SYMMETRY X Y ;
  SITE drvhv_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.095 2.220 1.305 3.620 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.055 2.380 2.265 5.100 ;
    END
  END B
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 5.760 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 5.760 3.200 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 3.200 5.760 5.935 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 5.680 5.760 6.160 ;
    END
  END VPWR
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 4.935 1.235 5.145 5.340 ;
    END
  END Y
  OBS
    LAYER li1 ;
      RECT 0.100 -0.105 5.660 0.105 ;
      RECT 0.615 0.000 0.825 1.945 ;
      RECT 2.535 0.000 2.745 1.945 ;
      RECT 4.455 0.000 4.665 1.945 ;
      RECT 1.575 1.215 1.785 1.945 ;
      RECT 3.495 1.215 3.705 1.945 ;
      RECT 1.095 2.220 1.305 3.110 ;
      RECT 3.975 2.220 4.185 3.110 ;
      RECT 2.055 2.380 2.265 3.690 ;
      RECT 3.015 2.380 3.225 3.690 ;
      RECT 0.615 3.550 0.825 5.920 ;
      RECT 1.575 3.550 1.785 5.360 ;
      RECT 2.535 3.550 2.745 5.360 ;
      RECT 3.495 3.550 3.705 5.360 ;
      RECT 4.455 3.550 4.665 5.920 ;
      RECT 0.100 5.815 5.660 6.025 ;
    LAYER met1 ;
      RECT 1.515 1.280 5.205 1.990 ;
      RECT 1.035 2.160 4.245 2.870 ;
      RECT 1.995 3.040 3.285 3.750 ;
      RECT 2.475 3.920 5.205 4.630 ;
  END
END drvhv_nor2_1

END LIBRARY
