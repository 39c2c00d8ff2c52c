VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO drvhv_buf_8
  CLASS CORE ;
  FOREIGN drvhv_buf_8 ;
  ORIGIN 0.000 0.000 ;
  SIZE 11.040 BY 5.920 ;
  SYMMETRY X Y ;
  SITE drvhv_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.100 2.170 1.300 3.325 ;
    END
  END A
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 11.040 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 11.040 3.200 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 3.200 11.040 5.935 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 5.680 11.040 6.160 ;
    END
  END VPWR
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 10.215 1.285 10.425 4.750 ;
    END
  END X
  OBS
    LAYER li1 ;
      RECT 0.100 -0.105 10.940 0.105 ;
      RECT 0.250 0.000 0.460 1.945 ;
      RECT 0.250 0.000 2.100 1.015 ;
      RECT 1.890 0.000 2.100 1.945 ;
      RECT 2.945 0.000 3.155 1.945 ;
      RECT 2.945 0.000 9.715 1.015 ;
      RECT 4.585 0.000 4.795 1.945 ;
      RECT 6.225 0.000 6.435 1.945 ;
      RECT 7.865 0.000 8.075 1.945 ;
      RECT 9.505 0.000 9.715 1.945 ;
      RECT 0.250 0.815 2.100 1.015 ;
      RECT 2.945 0.815 9.715 1.015 ;
      RECT 1.070 1.215 1.280 1.945 ;
      RECT 3.765 1.215 3.975 1.945 ;
      RECT 5.405 1.215 5.615 1.945 ;
      RECT 7.045 1.215 7.255 1.945 ;
      RECT 8.685 1.215 8.895 1.945 ;
      RECT 2.535 1.285 2.745 4.750 ;
      RECT 0.810 2.170 1.540 2.370 ;
      RECT 5.965 2.170 6.695 2.370 ;
      RECT 6.380 2.170 6.580 3.325 ;
      RECT 2.535 2.645 6.580 2.845 ;
      RECT 0.810 3.125 1.540 3.325 ;
      RECT 5.965 3.125 6.695 3.325 ;
      RECT 0.250 3.550 0.460 5.920 ;
      RECT 1.070 3.550 1.280 5.360 ;
      RECT 1.890 3.550 2.100 5.920 ;
      RECT 2.945 3.550 3.155 5.920 ;
      RECT 3.765 3.550 3.975 5.360 ;
      RECT 4.585 3.550 4.795 5.920 ;
      RECT 5.405 3.550 5.615 5.360 ;
      RECT 6.225 3.550 6.435 5.920 ;
      RECT 7.045 3.550 7.255 5.360 ;
      RECT 7.865 3.550 8.075 5.920 ;
      RECT 8.685 3.550 8.895 5.360 ;
      RECT 9.505 3.550 9.715 5.920 ;
      RECT 0.250 5.560 2.100 5.760 ;
      RECT 0.250 5.560 2.100 5.920 ;
      RECT 2.945 5.560 9.715 5.760 ;
      RECT 2.945 5.560 9.715 5.920 ;
      RECT 0.100 5.815 10.940 6.025 ;
    LAYER met1 ;
      RECT 1.010 1.225 2.805 1.935 ;
      RECT 3.705 1.225 10.485 1.935 ;
      RECT 1.010 4.100 2.805 4.810 ;
      RECT 3.705 4.100 10.485 4.810 ;
  END
END drvhv_buf_8

END LIBRARY
