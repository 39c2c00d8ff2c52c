VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO drvhv_mux2_1
  CLASS CORE ;
  FOREIGN drvhv_mux2_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 8.640 BY 5.920 ;
  SYMMETRY X Y ;
  SITE drvhv_site ;
  PIN A0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 6.855 2.300 7.065 3.290 ;
    END
  END A0
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 3.975 1.560 4.185 3.290 ;
    END
  END A1
  PIN S
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.095 0.460 1.305 3.290 ;
    END
  END S
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 8.640 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 8.640 3.200 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 3.200 8.640 5.935 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 5.680 8.640 6.160 ;
    END
  END VPWR
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.535 1.340 2.745 5.360 ;
    END
  END X
  OBS
    LAYER li1 ;
      RECT 0.100 -0.105 8.540 0.105 ;
      RECT 1.575 0.000 1.785 2.305 ;
      RECT 3.495 0.000 3.705 2.305 ;
      RECT 7.335 0.000 7.545 2.305 ;
      RECT 4.935 0.460 5.145 3.290 ;
      RECT 0.615 1.215 0.825 2.810 ;
      RECT 2.535 1.215 2.745 2.305 ;
      RECT 4.455 1.215 4.665 2.305 ;
      RECT 5.415 1.215 5.625 2.305 ;
      RECT 6.375 1.215 6.585 2.305 ;
      RECT 7.815 1.235 8.025 5.340 ;
      RECT 0.615 2.220 0.825 5.360 ;
      RECT 5.895 2.220 6.105 3.290 ;
      RECT 2.055 2.560 2.265 3.690 ;
      RECT 3.975 2.560 4.185 3.290 ;
      RECT 6.855 2.560 7.065 3.290 ;
      RECT 6.375 3.100 6.585 5.360 ;
      RECT 1.575 3.550 1.785 5.920 ;
      RECT 3.495 3.550 3.705 5.360 ;
      RECT 4.455 3.550 4.665 5.920 ;
      RECT 5.415 3.550 5.625 5.360 ;
      RECT 7.335 3.550 7.545 5.360 ;
      RECT 0.100 5.815 8.540 6.025 ;
    LAYER met1 ;
      RECT 1.035 0.400 5.205 1.110 ;
      RECT 2.475 1.280 2.805 1.990 ;
      RECT 5.355 1.280 8.085 1.990 ;
      RECT 0.555 2.160 6.165 2.870 ;
      RECT 1.995 3.040 8.085 3.750 ;
      RECT 3.435 3.920 7.605 4.630 ;
  END
END drvhv_mux2_1

END LIBRARY
