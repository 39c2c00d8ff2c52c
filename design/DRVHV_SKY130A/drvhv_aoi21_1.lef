VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO drvhv_aoi21_1
  CLASS CORE ;
  FOREIGN drvhv_aoi21_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 7.680 BY 5.920 ;
  SYMMETRY X Y ;
  SITE drvhv_site ;
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.095 2.220 1.305 3.620 ;
    END
  END A1
  PIN A2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.055 2.560 2.265 4.360 ;
    END
  END A2
  PIN B1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 4.935 2.220 5.145 3.620 ;
    END
  END B1
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 7.680 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 7.680 3.200 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 3.200 7.680 5.935 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 5.680 7.680 6.160 ;
    END
  END VPWR
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 6.855 1.235 7.065 5.340 ;
    END
  END Y
  OBS
    LAYER li1 ;
      RECT 0.100 -0.105 7.580 0.105 ;
      RECT 0.615 0.000 0.825 2.305 ;
      RECT 4.455 0.000 4.665 2.305 ;
      RECT 6.375 0.000 6.585 2.305 ;
      RECT 1.575 1.215 1.785 2.305 ;
      RECT 2.535 1.215 2.745 2.305 ;
      RECT 3.495 1.215 3.705 2.305 ;
      RECT 5.415 1.215 5.625 2.305 ;
      RECT 1.095 2.220 1.305 3.290 ;
      RECT 3.975 2.220 4.185 3.290 ;
      RECT 4.935 2.220 5.145 3.290 ;
      RECT 5.895 2.220 6.105 3.290 ;
      RECT 2.055 2.560 2.265 3.690 ;
      RECT 3.015 2.560 3.225 3.690 ;
      RECT 0.615 3.550 0.825 5.450 ;
      RECT 1.575 3.550 1.785 5.920 ;
      RECT 2.535 3.550 2.745 5.450 ;
      RECT 3.495 3.550 3.705 5.920 ;
      RECT 4.455 3.550 4.665 5.450 ;
      RECT 5.415 3.550 5.625 5.360 ;
      RECT 6.375 3.550 6.585 5.450 ;
      RECT 0.100 5.815 7.580 6.025 ;
    LAYER met1 ;
      RECT 2.475 1.280 7.125 1.990 ;
      RECT 1.035 2.160 4.245 2.870 ;
      RECT 4.875 2.160 6.165 2.870 ;
      RECT 1.995 3.040 3.285 3.750 ;
      RECT 5.355 3.920 7.125 4.630 ;
      RECT 0.555 4.800 6.645 5.510 ;
  END
END drvhv_aoi21_1

END LIBRARY
