VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO drvhv_buf_2
  CLASS CORE ;
  FOREIGN drvhv_buf_2 ;
  ORIGIN 0.000 0.000 ;
  SIZE 5.280 BY 5.920 ;
  SYMMETRY X Y ;
  SITE drvhv_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.620 2.170 0.820 3.325 ;
    END
  END A
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 5.280 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 5.280 3.200 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 3.200 5.280 5.935 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 5.680 5.280 6.160 ;
    END
  END VPWR
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 4.455 1.285 4.665 4.750 ;
    END
  END X
  OBS
    LAYER li1 ;
      RECT 0.100 -0.105 5.180 0.105 ;
      RECT 0.250 0.000 0.460 1.945 ;
      RECT 0.250 0.000 0.460 1.015 ;
      RECT 1.985 0.000 2.195 1.945 ;
      RECT 1.985 0.000 3.835 1.015 ;
      RECT 3.625 0.000 3.835 1.945 ;
      RECT 0.250 0.815 0.460 1.015 ;
      RECT 1.985 0.815 3.835 1.015 ;
      RECT 1.070 1.215 1.280 1.945 ;
      RECT 2.805 1.215 3.015 1.945 ;
      RECT 1.575 1.285 1.785 4.750 ;
      RECT 0.400 2.170 1.130 2.370 ;
      RECT 2.545 2.170 3.275 2.370 ;
      RECT 3.020 2.170 3.220 3.325 ;
      RECT 1.575 2.645 3.220 2.845 ;
      RECT 0.400 3.125 1.130 3.325 ;
      RECT 2.545 3.125 3.275 3.325 ;
      RECT 0.250 3.550 0.460 5.920 ;
      RECT 1.070 3.550 1.280 5.360 ;
      RECT 1.985 3.550 2.195 5.920 ;
      RECT 2.805 3.550 3.015 5.360 ;
      RECT 3.625 3.550 3.835 5.920 ;
      RECT 0.250 5.560 0.460 5.760 ;
      RECT 0.250 5.560 0.460 5.920 ;
      RECT 1.985 5.560 3.835 5.760 ;
      RECT 1.985 5.560 3.835 5.920 ;
      RECT 0.100 5.815 5.180 6.025 ;
    LAYER met1 ;
      RECT 1.010 1.225 1.845 1.935 ;
      RECT 2.745 1.225 4.725 1.935 ;
      RECT 1.010 4.100 1.845 4.810 ;
      RECT 2.745 4.100 4.725 4.810 ;
  END
END drvhv_buf_2

END LIBRARY
