VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO drvhv_inv_2
  CLASS CORE ;
  FOREIGN drvhv_inv_2 ;
  ORIGIN 0.000 0.000 ;
  SIZE 3.360 BY 5.920 ;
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
        RECT 0.000 -0.240 3.360 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 3.360 3.200 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 3.200 3.360 5.935 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 5.680 3.360 6.160 ;
    END
  END VPWR
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.535 1.285 2.745 4.750 ;
    END
  END Y
  OBS
    LAYER li1 ;
      RECT 0.100 -0.105 3.260 0.105 ;
      RECT 0.250 0.000 0.460 1.945 ;
      RECT 0.250 0.000 2.100 1.015 ;
      RECT 1.890 0.000 2.100 1.945 ;
      RECT 0.250 0.815 2.100 1.015 ;
      RECT 1.070 1.215 1.280 1.945 ;
      RECT 0.810 2.170 1.540 2.370 ;
      RECT 0.810 3.125 1.540 3.325 ;
      RECT 0.250 3.550 0.460 5.920 ;
      RECT 1.070 3.550 1.280 5.360 ;
      RECT 1.890 3.550 2.100 5.920 ;
      RECT 0.250 5.560 2.100 5.760 ;
      RECT 0.250 5.560 2.100 5.920 ;
      RECT 0.100 5.815 3.260 6.025 ;
    LAYER met1 ;
      RECT 1.010 1.225 2.805 1.935 ;
      RECT 1.010 4.100 2.805 4.810 ;
  END
END drvhv_inv_2

END LIBRARY
