VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO mab_c2_2
  CLASS CORE ;
  FOREIGN mab_c2_2 ;
  ORIGIN 0.000 0.000 ;
  SIZE 4.140 BY 5.440 ;
  SYMMETRY X Y ;
  SITE unitmab ;
  PIN A
    ANTENNAGATEAREA 0.354000 ;
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.115 1.350 0.345 1.680 ;
    END
  END A
  PIN B
    ANTENNAGATEAREA 0.354000 ;
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.065 0.765 1.235 3.655 ;
    END
  END B
  PIN Q
    ANTENNADIFFAREA 1.173125 ;
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 3.365 0.420 3.535 5.025 ;
    END
  END Q
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.480 4.140 0.480 ;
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
        RECT 0.000 4.960 4.140 5.920 ;
    END
  END VPWR
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 4.140 0.085 ;
      RECT 0.000 5.355 4.140 5.525 ;
      RECT 0.175 -0.085 0.345 0.920 ;
      RECT 0.175 2.010 0.345 5.525 ;
      RECT 1.405 0.270 1.575 3.515 ;
      RECT 1.405 1.430 3.120 1.600 ;
      RECT 2.025 0.845 2.355 1.015 ;
      RECT 2.935 -0.085 3.105 1.030 ;
      RECT 2.935 2.010 3.105 5.525 ;
      RECT 2.950 1.350 3.120 1.680 ;
      RECT 3.795 -0.085 3.965 1.240 ;
    LAYER met1 ;
      RECT 2.045 0.815 3.595 1.045 ;
  END
END mab_c2_2

END LIBRARY
