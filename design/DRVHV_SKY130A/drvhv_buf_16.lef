VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO drvhv_buf_16
  CLASS CORE ;
  FOREIGN drvhv_buf_16 ;
  ORIGIN 0.000 0.000 ;
  SIZE 19.200 BY 5.920 ;
  SYMMETRY X Y ;
  SITE drvhv_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.060 2.170 2.260 3.325 ;
    END
  END A
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 19.200 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 19.200 3.200 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 3.200 19.200 5.935 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 5.680 19.200 6.160 ;
    END
  END VPWR
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 18.375 1.285 18.585 4.750 ;
    END
  END X
  OBS
    LAYER li1 ;
      RECT 0.100 -0.105 19.100 0.105 ;
      RECT 0.250 0.000 0.460 1.945 ;
      RECT 0.250 0.000 3.740 1.015 ;
      RECT 1.890 0.000 2.100 1.945 ;
      RECT 3.530 0.000 3.740 1.945 ;
      RECT 4.385 0.000 4.595 1.945 ;
      RECT 4.385 0.000 17.715 1.015 ;
      RECT 6.025 0.000 6.235 1.945 ;
      RECT 7.665 0.000 7.875 1.945 ;
      RECT 9.305 0.000 9.515 1.945 ;
      RECT 10.945 0.000 11.155 1.945 ;
      RECT 12.585 0.000 12.795 1.945 ;
      RECT 14.225 0.000 14.435 1.945 ;
      RECT 15.865 0.000 16.075 1.945 ;
      RECT 17.505 0.000 17.715 1.945 ;
      RECT 0.250 0.815 3.740 1.015 ;
      RECT 4.385 0.815 17.715 1.015 ;
      RECT 1.070 1.215 1.280 1.945 ;
      RECT 2.710 1.215 2.920 1.945 ;
      RECT 5.205 1.215 5.415 1.945 ;
      RECT 6.845 1.215 7.055 1.945 ;
      RECT 8.485 1.215 8.695 1.945 ;
      RECT 10.125 1.215 10.335 1.945 ;
      RECT 11.765 1.215 11.975 1.945 ;
      RECT 13.405 1.215 13.615 1.945 ;
      RECT 15.045 1.215 15.255 1.945 ;
      RECT 16.685 1.215 16.895 1.945 ;
      RECT 3.975 1.285 4.185 4.750 ;
      RECT 1.630 2.170 2.360 2.370 ;
      RECT 10.685 2.170 11.415 2.370 ;
      RECT 11.180 2.170 11.380 3.325 ;
      RECT 3.975 2.645 11.380 2.845 ;
      RECT 1.630 3.125 2.360 3.325 ;
      RECT 10.685 3.125 11.415 3.325 ;
      RECT 0.250 3.550 0.460 5.920 ;
      RECT 1.070 3.550 1.280 5.360 ;
      RECT 1.890 3.550 2.100 5.920 ;
      RECT 2.710 3.550 2.920 5.360 ;
      RECT 3.530 3.550 3.740 5.920 ;
      RECT 4.385 3.550 4.595 5.920 ;
      RECT 5.205 3.550 5.415 5.360 ;
      RECT 6.025 3.550 6.235 5.920 ;
      RECT 6.845 3.550 7.055 5.360 ;
      RECT 7.665 3.550 7.875 5.920 ;
      RECT 8.485 3.550 8.695 5.360 ;
      RECT 9.305 3.550 9.515 5.920 ;
      RECT 10.125 3.550 10.335 5.360 ;
      RECT 10.945 3.550 11.155 5.920 ;
      RECT 11.765 3.550 11.975 5.360 ;
      RECT 12.585 3.550 12.795 5.920 ;
      RECT 13.405 3.550 13.615 5.360 ;
      RECT 14.225 3.550 14.435 5.920 ;
      RECT 15.045 3.550 15.255 5.360 ;
      RECT 15.865 3.550 16.075 5.920 ;
      RECT 16.685 3.550 16.895 5.360 ;
      RECT 17.505 3.550 17.715 5.920 ;
      RECT 0.250 5.560 3.740 5.760 ;
      RECT 0.250 5.560 3.740 5.920 ;
      RECT 4.385 5.560 17.715 5.760 ;
      RECT 4.385 5.560 17.715 5.920 ;
      RECT 0.100 5.815 19.100 6.025 ;
    LAYER met1 ;
      RECT 1.010 1.225 4.245 1.935 ;
      RECT 5.145 1.225 18.645 1.935 ;
      RECT 1.010 4.100 4.245 4.810 ;
      RECT 5.145 4.100 18.645 4.810 ;
  END
END drvhv_buf_16

END LIBRARY
