VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO drvhv_dfrtp_1
  CLASS CORE ;
  FOREIGN drvhv_dfrtp_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 22.560 BY 5.920 ;
  SYMMETRY X Y ;
  SITE drvhv_site ;
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 5.895 1.340 6.105 4.360 ;
    END
  END CLK
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 11.655 1.560 11.865 3.290 ;
    END
  END D
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 21.735 2.220 21.945 5.360 ;
    END
  END Q
  PIN RESET_B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 4.935 1.560 5.145 3.290 ;
    END
  END RESET_B
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 22.560 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 22.560 3.200 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 3.200 22.560 5.935 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 5.680 22.560 6.160 ;
    END
  END VPWR
  OBS
    LAYER li1 ;
      RECT 0.100 -0.105 22.460 0.105 ;
      RECT 0.615 0.000 0.825 2.305 ;
      RECT 3.495 0.000 3.705 2.305 ;
      RECT 7.335 0.000 7.545 2.305 ;
      RECT 14.055 0.000 14.265 2.305 ;
      RECT 19.815 0.000 20.025 2.305 ;
      RECT 20.775 0.000 20.985 2.305 ;
      RECT 1.575 1.215 1.785 2.305 ;
      RECT 2.535 1.215 2.745 4.570 ;
      RECT 4.455 1.215 4.665 2.305 ;
      RECT 5.415 1.215 5.625 2.305 ;
      RECT 6.375 1.215 6.585 3.690 ;
      RECT 8.295 1.215 8.505 2.305 ;
      RECT 9.255 1.215 9.465 2.305 ;
      RECT 10.215 1.215 10.425 4.570 ;
      RECT 11.175 1.215 11.385 5.450 ;
      RECT 12.135 1.215 12.345 2.305 ;
      RECT 13.095 1.215 13.305 2.305 ;
      RECT 15.015 1.215 15.225 2.305 ;
      RECT 15.975 1.215 16.185 2.305 ;
      RECT 16.935 1.215 17.145 5.450 ;
      RECT 17.895 1.215 18.105 4.570 ;
      RECT 18.855 1.215 19.065 2.305 ;
      RECT 21.735 1.215 21.945 2.810 ;
      RECT 5.895 1.340 6.105 3.290 ;
      RECT 8.775 1.340 8.985 3.290 ;
      RECT 4.935 2.220 5.145 3.290 ;
      RECT 12.615 2.220 12.825 3.290 ;
      RECT 15.495 2.220 15.705 3.290 ;
      RECT 1.095 2.560 1.305 5.450 ;
      RECT 2.055 2.560 2.265 3.690 ;
      RECT 3.975 2.560 4.185 4.570 ;
      RECT 7.815 2.560 8.025 3.690 ;
      RECT 9.735 2.560 9.945 5.450 ;
      RECT 11.655 2.560 11.865 3.290 ;
      RECT 13.575 2.560 13.785 4.570 ;
      RECT 14.535 2.560 14.745 4.570 ;
      RECT 16.455 2.560 16.665 4.570 ;
      RECT 18.375 2.560 18.585 5.450 ;
      RECT 19.335 2.560 19.545 3.690 ;
      RECT 21.255 2.560 21.465 5.450 ;
      RECT 4.455 3.100 4.665 5.360 ;
      RECT 6.375 3.100 6.585 5.360 ;
      RECT 0.615 3.550 0.825 5.360 ;
      RECT 1.575 3.550 1.785 5.920 ;
      RECT 2.535 3.550 2.745 5.360 ;
      RECT 3.495 3.550 3.705 5.920 ;
      RECT 5.415 3.550 5.625 5.920 ;
      RECT 7.335 3.550 7.545 5.920 ;
      RECT 8.295 3.550 8.505 5.360 ;
      RECT 9.255 3.550 9.465 5.920 ;
      RECT 10.215 3.550 10.425 5.360 ;
      RECT 11.175 3.550 11.385 5.450 ;
      RECT 12.135 3.550 12.345 5.920 ;
      RECT 13.095 3.550 13.305 5.450 ;
      RECT 14.055 3.550 14.265 5.920 ;
      RECT 15.015 3.550 15.225 5.450 ;
      RECT 15.975 3.550 16.185 5.920 ;
      RECT 16.935 3.550 17.145 5.450 ;
      RECT 17.895 3.550 18.105 5.360 ;
      RECT 18.855 3.550 19.065 5.920 ;
      RECT 19.815 3.550 20.025 5.360 ;
      RECT 20.775 3.550 20.985 5.920 ;
      RECT 0.100 5.815 22.460 6.025 ;
    LAYER met1 ;
      RECT 5.835 1.280 9.045 1.990 ;
      RECT 4.875 2.160 15.765 2.870 ;
      RECT 21.675 2.160 22.005 2.870 ;
      RECT 1.995 3.040 19.605 3.750 ;
      RECT 0.555 3.920 4.245 4.630 ;
      RECT 8.235 3.920 14.805 4.630 ;
      RECT 16.395 3.920 20.085 4.630 ;
      RECT 1.035 4.800 13.365 5.510 ;
      RECT 14.955 4.800 21.525 5.510 ;
  END
END drvhv_dfrtp_1

END LIBRARY
