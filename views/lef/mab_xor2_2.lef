VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO mab_xor2_2
  CLASS CORE ;
  FOREIGN mab_xor2_2 ;
  ORIGIN 0.000 0.000 ;
  SIZE 5.060 BY 5.440 ;
  SYMMETRY X Y ;
  SITE unitmab ;
  PIN A
    ANTENNAGATEAREA 1.031250 ;
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.115 1.350 0.345 1.955 ;
        RECT 0.345 1.785 2.370 1.955 ;
        RECT 2.200 1.350 2.370 1.955 ;
    END
  END A
  PIN B
    ANTENNAGATEAREA 1.031250 ;
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.445 1.430 1.775 1.615 ;
    END
  END B
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.480 5.060 0.480 ;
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
        RECT 0.000 4.960 5.060 5.920 ;
    END
  END VPWR
  PIN X
    ANTENNADIFFAREA 1.223600 ;
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 4.285 0.420 4.455 5.025 ;
    END
  END X
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 5.060 0.085 ;
      RECT 0.000 5.355 5.060 5.525 ;
      RECT 0.175 -0.085 0.345 1.030 ;
      RECT 0.175 2.125 0.345 5.525 ;
      RECT 0.605 2.125 0.775 3.245 ;
      RECT 1.035 0.420 1.205 1.090 ;
      RECT 1.035 2.125 1.205 5.525 ;
      RECT 1.555 0.420 1.725 1.090 ;
      RECT 1.555 2.125 1.725 5.525 ;
      RECT 1.985 -0.085 2.155 1.030 ;
      RECT 2.460 0.310 2.790 0.920 ;
      RECT 2.540 1.090 2.710 5.025 ;
      RECT 2.540 1.090 3.610 1.260 ;
      RECT 2.880 1.430 3.210 1.600 ;
      RECT 2.970 0.420 3.140 1.260 ;
      RECT 2.970 1.825 3.140 5.525 ;
      RECT 3.440 1.090 3.610 1.680 ;
      RECT 3.855 -0.085 4.025 1.240 ;
      RECT 3.855 1.825 4.025 5.525 ;
      RECT 4.715 -0.085 4.885 1.240 ;
      RECT 4.715 1.825 4.885 5.525 ;
    LAYER met1 ;
      RECT 0.545 2.095 3.160 2.325 ;
      RECT 1.005 0.705 1.235 2.325 ;
      RECT 1.495 0.720 2.770 0.950 ;
      RECT 2.930 1.370 3.160 2.325 ;
  END
END mab_xor2_2

END LIBRARY
