VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO hv_tiehi
  CLASS CORE TIEHIGH ;
  ORIGIN 0 0 ;
  FOREIGN hv_tiehi 0 0 ;
  SIZE 1.920 BY 5.880 ;
  SYMMETRY X Y ;
  SITE idle_hv ;
  PIN L_HI
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.360 2.375 1.760 3.085 ;
        RECT 1.360 3.085 1.520 5.450 ;
    END
  END L_HI
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.400 4.510 0.560 5.640 ;
        RECT 0.000 5.640 1.920 6.120 ;
    END
  END VDD
  PIN VINT
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 0.640 1.920 1.040 ;
    END
  END VINT
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.240 1.920 0.240 ;
        RECT 0.400 0.240 0.560 0.690 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.360 0.475 1.520 1.600 ;
      RECT 0.880 1.600 1.520 1.760 ;
      RECT 0.880 1.760 1.040 2.860 ;
      RECT 0.830 2.860 1.090 3.020 ;
  END
END hv_tiehi

END LIBRARY
