VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO mab_buf_8
  CLASS CORE ;
  FOREIGN mab_buf_8 ;
  ORIGIN 0.000 0.000 ;
  SIZE 3.220 BY 5.440 ;
  SYMMETRY X Y ;
  SITE unitmab ;
  PIN A
    ANTENNAGATEAREA 0.655500 ;
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.115 1.350 0.345 1.680 ;
    END
  END A
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.480 3.220 0.480 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.145 -0.085 0.315 0.085 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.145 5.355 0.315 5.525 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 4.960 3.220 5.920 ;
    END
  END VPWR
  PIN X
    ANTENNADIFFAREA 2.447200 ;
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.445 0.420 2.615 5.025 ;
        RECT 1.585 0.420 1.755 5.025 ;
        RECT 1.585 1.430 2.615 1.600 ;
    END
  END X
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 3.220 0.085 ;
      RECT 0.000 5.355 3.220 5.525 ;
      RECT 0.175 -0.085 0.345 1.030 ;
      RECT 0.175 2.010 0.345 5.525 ;
      RECT 0.605 0.420 0.775 5.025 ;
      RECT 0.605 1.430 1.405 1.600 ;
      RECT 1.155 -0.085 1.325 1.240 ;
      RECT 1.155 1.825 1.325 5.525 ;
      RECT 2.015 -0.085 2.185 1.240 ;
      RECT 2.015 1.825 2.185 5.525 ;
      RECT 2.875 -0.085 3.045 1.240 ;
      RECT 2.875 1.825 3.045 5.525 ;
  END
END mab_buf_8

END LIBRARY
