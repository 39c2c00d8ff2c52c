VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO drvhv_decap_4
  CLASS CORE SPACER ;
  FOREIGN drvhv_decap_4 ;
  ORIGIN 0.000 0.000 ;
  SIZE 5.280 BY 5.920 ;
  SYMMETRY X Y ;
  SITE drvhv_site ;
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
  OBS
    LAYER li1 ;
      RECT 0.100 -0.105 5.180 0.105 ;
      RECT 0.615 0.000 0.825 2.305 ;
      RECT 2.535 0.000 2.745 2.305 ;
      RECT 3.495 0.000 3.705 2.305 ;
      RECT 4.455 0.000 4.665 2.305 ;
      RECT 1.575 1.215 1.785 2.810 ;
      RECT 2.055 2.220 2.265 3.290 ;
      RECT 3.975 2.220 4.185 3.290 ;
      RECT 1.095 2.560 1.305 3.690 ;
      RECT 3.015 2.560 3.225 3.690 ;
      RECT 1.575 3.100 1.785 5.360 ;
      RECT 0.615 3.550 0.825 5.920 ;
      RECT 2.535 3.550 2.745 5.920 ;
      RECT 3.495 3.550 3.705 5.920 ;
      RECT 4.455 3.550 4.665 5.920 ;
      RECT 0.100 5.815 5.180 6.025 ;
    LAYER met1 ;
      RECT 1.515 2.160 4.245 2.870 ;
      RECT 1.035 3.040 3.285 3.750 ;
  END
END drvhv_decap_4

END LIBRARY
