VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO mab_tie_1
  CLASS CORE ;
  FOREIGN mab_tie_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.380 BY 5.440 ;
  SYMMETRY X Y ;
  SITE unitmab ;
  PIN HI
    ANTENNADIFFAREA 0.111300 ;
    ANTENNAGATEAREA 0.063000 ;
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.115 1.350 0.345 2.135 ;
        RECT 0.605 1.885 0.775 2.215 ;
        RECT 0.115 1.965 0.775 2.135 ;
    END
  END HI
  PIN LO
    ANTENNADIFFAREA 0.111300 ;
    ANTENNAGATEAREA 0.063000 ;
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.605 0.300 0.775 1.600 ;
        RECT 0.605 1.430 1.285 1.600 ;
    END
  END LO
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.480 1.380 0.480 ;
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
        RECT 0.000 4.960 1.380 5.920 ;
    END
  END VPWR
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 1.380 0.085 ;
      RECT 0.000 5.355 1.380 5.525 ;
      RECT 0.175 -0.085 0.345 0.610 ;
      RECT 1.035 1.885 1.205 5.525 ;
  END
END mab_tie_1

END LIBRARY
