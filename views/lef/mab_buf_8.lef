VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO mab_buf_8
  CLASS CORE ;
  FOREIGN mab_buf_8 ;
  ORIGIN 0.000 0.000 ;
  SIZE 3.680 BY 5.440 ;
  SYMMETRY X Y ;
  SITE unitmab ;
  PIN A
    ANTENNAGATEAREA 0.984000 ;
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
        RECT 0.000 -0.480 3.680 0.480 ;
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
        RECT 0.000 4.960 3.680 5.920 ;
    END
  END VPWR
  PIN X
    ANTENNADIFFAREA 2.447200 ;
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.905 0.420 3.075 5.025 ;
        RECT 2.045 0.420 2.215 5.025 ;
        RECT 2.045 1.430 3.075 1.600 ;
    END
  END X
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 3.680 0.085 ;
      RECT 0.000 5.355 3.680 5.525 ;
      RECT 0.175 -0.085 0.345 1.155 ;
      RECT 0.175 1.930 0.345 5.525 ;
      RECT 0.605 0.525 0.775 4.285 ;
      RECT 0.605 1.430 1.865 1.600 ;
      RECT 1.035 -0.085 1.205 1.195 ;
      RECT 1.035 1.915 1.205 5.525 ;
      RECT 1.615 -0.085 1.785 1.240 ;
      RECT 1.615 1.825 1.785 5.525 ;
      RECT 2.475 -0.085 2.645 1.240 ;
      RECT 2.475 1.825 2.645 5.525 ;
      RECT 3.335 -0.085 3.505 1.240 ;
      RECT 3.335 1.825 3.505 5.525 ;
  END
END mab_buf_8

END LIBRARY
