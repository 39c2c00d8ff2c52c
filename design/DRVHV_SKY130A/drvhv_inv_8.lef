VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO drvhv_inv_8
  CLASS CORE ;
  FOREIGN drvhv_inv_8 ;
  ORIGIN 0.000 0.000 ;
  SIZE 8.160 BY 5.920 ;
  SYMMETRY X Y ;
  SITE drvhv_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 3.500 2.170 3.700 3.325 ;
    END
  END A
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 8.160 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 8.160 3.200 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 3.200 8.160 5.935 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 5.680 8.160 6.160 ;
    END
  END VPWR
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 7.335 1.285 7.545 4.750 ;
    END
  END Y
  OBS
    LAYER li1 ;
      RECT 0.100 -0.105 8.060 0.105 ;
      RECT 0.250 0.000 0.460 1.945 ;
      RECT 0.250 0.000 7.020 1.015 ;
      RECT 1.890 0.000 2.100 1.945 ;
      RECT 3.530 0.000 3.740 1.945 ;
      RECT 5.170 0.000 5.380 1.945 ;
      RECT 6.810 0.000 7.020 1.945 ;
      RECT 0.250 0.815 7.020 1.015 ;
      RECT 1.070 1.215 1.280 1.945 ;
      RECT 2.710 1.215 2.920 1.945 ;
      RECT 4.350 1.215 4.560 1.945 ;
      RECT 5.990 1.215 6.200 1.945 ;
      RECT 3.270 2.170 4.000 2.370 ;
      RECT 3.270 3.125 4.000 3.325 ;
      RECT 0.250 3.550 0.460 5.920 ;
      RECT 1.070 3.550 1.280 5.360 ;
      RECT 1.890 3.550 2.100 5.920 ;
      RECT 2.710 3.550 2.920 5.360 ;
      RECT 3.530 3.550 3.740 5.920 ;
      RECT 4.350 3.550 4.560 5.360 ;
      RECT 5.170 3.550 5.380 5.920 ;
      RECT 5.990 3.550 6.200 5.360 ;
      RECT 6.810 3.550 7.020 5.920 ;
      RECT 0.250 5.560 7.020 5.760 ;
      RECT 0.250 5.560 7.020 5.920 ;
      RECT 0.100 5.815 8.060 6.025 ;
    LAYER met1 ;
      RECT 1.010 1.225 7.605 1.935 ;
      RECT 1.010 4.100 7.605 4.810 ;
  END
END drvhv_inv_8

END LIBRARY
