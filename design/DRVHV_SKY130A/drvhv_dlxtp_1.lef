VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO drvhv_dlxtp_1
  CLASS CORE ;
  FOREIGN drvhv_dlxtp_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 13.920 BY 5.920 ;
  SYMMETRY X Y ;
  SITE drvhv_site ;
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.095 2.300 1.305 3.290 ;
    END
  END D
  PIN GATE
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.055 1.560 2.265 3.290 ;
    END
  END GATE
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 13.095 2.220 13.305 5.360 ;
    END
  END Q
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 13.920 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 13.920 3.200 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 3.200 13.920 5.935 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 5.680 13.920 6.160 ;
    END
  END VPWR
  OBS
    LAYER li1 ;
      RECT 0.100 -0.105 13.820 0.105 ;
      RECT 0.615 0.000 0.825 2.305 ;
      RECT 3.495 0.000 3.705 2.305 ;
      RECT 6.375 0.000 6.585 2.305 ;
      RECT 9.255 0.000 9.465 2.305 ;
      RECT 12.135 0.000 12.345 2.305 ;
      RECT 1.575 1.215 1.785 2.305 ;
      RECT 2.535 1.215 2.745 3.690 ;
      RECT 4.455 1.215 4.665 2.305 ;
      RECT 5.415 1.215 5.625 4.570 ;
      RECT 7.335 1.215 7.545 2.305 ;
      RECT 8.295 1.215 8.505 5.450 ;
      RECT 10.215 1.215 10.425 2.305 ;
      RECT 11.175 1.215 11.385 3.690 ;
      RECT 13.095 1.215 13.305 2.810 ;
      RECT 2.055 2.220 2.265 3.290 ;
      RECT 4.935 2.220 5.145 3.290 ;
      RECT 1.095 2.560 1.305 3.290 ;
      RECT 3.975 2.560 4.185 3.690 ;
      RECT 6.855 2.560 7.065 3.690 ;
      RECT 7.815 2.560 8.025 3.690 ;
      RECT 9.735 2.560 9.945 4.570 ;
      RECT 10.695 2.560 10.905 5.450 ;
      RECT 12.615 2.560 12.825 3.690 ;
      RECT 0.615 3.100 0.825 5.360 ;
      RECT 2.535 3.100 2.745 5.360 ;
      RECT 9.255 3.100 9.465 5.360 ;
      RECT 11.175 3.100 11.385 5.360 ;
      RECT 1.575 3.550 1.785 5.920 ;
      RECT 3.495 3.550 3.705 5.360 ;
      RECT 4.455 3.550 4.665 5.920 ;
      RECT 5.415 3.550 5.625 5.360 ;
      RECT 6.375 3.550 6.585 5.450 ;
      RECT 7.335 3.550 7.545 5.920 ;
      RECT 8.295 3.550 8.505 5.450 ;
      RECT 10.215 3.550 10.425 5.920 ;
      RECT 12.135 3.550 12.345 5.920 ;
      RECT 0.100 5.815 13.820 6.025 ;
    LAYER met1 ;
      RECT 1.995 2.160 5.205 2.870 ;
      RECT 13.035 2.160 13.365 2.870 ;
      RECT 0.555 3.040 7.125 3.750 ;
      RECT 7.755 3.040 12.885 3.750 ;
      RECT 3.435 3.920 10.005 4.630 ;
      RECT 6.315 4.800 10.965 5.510 ;
  END
END drvhv_dlxtp_1

END LIBRARY
