VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO mab_inv_4
  CLASS CORE ;
  FOREIGN mab_inv_4 ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.380 BY 5.440 ;
  SYMMETRY X Y ;
  SITE unitmab ;
  PIN A
    ANTENNAGATEAREA 1.311000 ;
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
  PIN Y
    ANTENNADIFFAREA 1.223600 ;
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.605 0.420 0.775 5.025 ;
    END
  END Y
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 1.380 0.085 ;
      RECT 0.000 5.355 1.380 5.525 ;
      RECT 0.175 -0.085 0.345 1.030 ;
      RECT 0.175 2.010 0.345 5.525 ;
      RECT 1.035 -0.085 1.205 1.240 ;
      RECT 1.035 1.825 1.205 5.525 ;
  END
END mab_inv_4

END LIBRARY
