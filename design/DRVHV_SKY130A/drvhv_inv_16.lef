VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO drvhv_inv_16
  CLASS CORE ;
  FOREIGN drvhv_inv_16 ;
  ORIGIN 0.000 0.000 ;
  SIZE 14.880 BY 5.920 ;
  SYMMETRY X Y ;
  SITE drvhv_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 6.860 2.170 7.060 3.325 ;
    END
  END A
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 14.880 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 14.880 3.200 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 3.200 14.880 5.935 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 5.680 14.880 6.160 ;
    END
  END VPWR
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 14.055 1.285 14.265 4.750 ;
    END
  END Y
  OBS
    LAYER li1 ;
      RECT 0.100 -0.105 14.780 0.105 ;
      RECT 0.250 0.000 0.460 1.945 ;
      RECT 0.250 0.000 13.580 1.015 ;
      RECT 1.890 0.000 2.100 1.945 ;
      RECT 3.530 0.000 3.740 1.945 ;
      RECT 5.170 0.000 5.380 1.945 ;
      RECT 6.810 0.000 7.020 1.945 ;
      RECT 8.450 0.000 8.660 1.945 ;
      RECT 10.090 0.000 10.300 1.945 ;
      RECT 11.730 0.000 11.940 1.945 ;
      RECT 13.370 0.000 13.580 1.945 ;
      RECT 0.250 0.815 13.580 1.015 ;
      RECT 1.070 1.215 1.280 1.945 ;
      RECT 2.710 1.215 2.920 1.945 ;
      RECT 4.350 1.215 4.560 1.945 ;
      RECT 5.990 1.215 6.200 1.945 ;
      RECT 7.630 1.215 7.840 1.945 ;
      RECT 9.270 1.215 9.480 1.945 ;
      RECT 10.910 1.215 11.120 1.945 ;
      RECT 12.550 1.215 12.760 1.945 ;
      RECT 6.550 2.170 7.280 2.370 ;
      RECT 6.550 3.125 7.280 3.325 ;
      RECT 0.250 3.550 0.460 5.920 ;
      RECT 1.070 3.550 1.280 5.360 ;
      RECT 1.890 3.550 2.100 5.920 ;
      RECT 2.710 3.550 2.920 5.360 ;
      RECT 3.530 3.550 3.740 5.920 ;
      RECT 4.350 3.550 4.560 5.360 ;
      RECT 5.170 3.550 5.380 5.920 ;
      RECT 5.990 3.550 6.200 5.360 ;
      RECT 6.810 3.550 7.020 5.920 ;
      RECT 7.630 3.550 7.840 5.360 ;
      RECT 8.450 3.550 8.660 5.920 ;
      RECT 9.270 3.550 9.480 5.360 ;
      RECT 10.090 3.550 10.300 5.920 ;
      RECT 10.910 3.550 11.120 5.360 ;
      RECT 11.730 3.550 11.940 5.920 ;
      RECT 12.550 3.550 12.760 5.360 ;
      RECT 13.370 3.550 13.580 5.920 ;
      RECT 0.250 5.560 13.580 5.760 ;
      RECT 0.250 5.560 13.580 5.920 ;
      RECT 0.100 5.815 14.780 6.025 ;
    LAYER met1 ;
      RECT 1.010 1.225 14.325 1.935 ;
      RECT 1.010 4.100 14.325 4.810 ;
  END
END drvhv_inv_16

END LIBRARY
