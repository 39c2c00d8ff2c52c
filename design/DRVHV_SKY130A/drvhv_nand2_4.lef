VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO drvhv_nand2_4
  CLASS CORE ;
  FOREIGN drvhv_nand2_4 ;
  ORIGIN 0.000 0.000 ;
  SIZE 9.600 BY 5.920 ;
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
        RECT 2.055 2.560 2.265 5.100 ;
    END
  END B
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 9.600 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 9.600 3.200 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 3.200 9.600 5.935 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 5.680 9.600 6.160 ;
    END
  END VPWR
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 8.775 1.235 8.985 5.340 ;
    END
  END Y
  OBS
    LAYER li1 ;
      RECT 0.100 -0.105 9.500 0.105 ;
      RECT 0.615 0.000 0.825 2.305 ;
      RECT 4.455 0.000 4.665 2.305 ;
      RECT 8.295 0.000 8.505 2.305 ;
      RECT 1.575 1.215 1.785 2.305 ;
      RECT 2.535 1.215 2.745 2.305 ;
      RECT 3.495 1.215 3.705 2.305 ;
      RECT 5.415 1.215 5.625 2.305 ;
      RECT 6.375 1.215 6.585 2.305 ;
      RECT 7.335 1.215 7.545 2.305 ;
      RECT 1.095 2.220 1.305 3.290 ;
      RECT 3.975 2.220 4.185 3.290 ;
      RECT 4.935 2.220 5.145 3.290 ;
      RECT 7.815 2.220 8.025 3.290 ;
      RECT 2.055 2.560 2.265 3.690 ;
      RECT 3.015 2.560 3.225 3.690 ;
      RECT 5.895 2.560 6.105 3.690 ;
      RECT 6.855 2.560 7.065 3.690 ;
      RECT 0.615 3.550 0.825 5.920 ;
      RECT 1.575 3.550 1.785 5.360 ;
      RECT 2.535 3.550 2.745 5.920 ;
      RECT 3.495 3.550 3.705 5.360 ;
      RECT 4.455 3.550 4.665 5.920 ;
      RECT 5.415 3.550 5.625 5.360 ;
      RECT 6.375 3.550 6.585 5.920 ;
      RECT 7.335 3.550 7.545 5.360 ;
      RECT 8.295 3.550 8.505 5.920 ;
      RECT 0.100 5.815 9.500 6.025 ;
    LAYER met1 ;
      RECT 2.475 1.280 9.045 1.990 ;
      RECT 1.035 2.160 8.085 2.870 ;
      RECT 1.995 3.040 7.125 3.750 ;
      RECT 1.515 3.920 9.045 4.630 ;
  END
END drvhv_nand2_4

END LIBRARY
