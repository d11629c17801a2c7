VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO hv_tap
  CLASS CORE WELLTAP ;
  ORIGIN 0 0 ;
  FOREIGN hv_tap 0 0 ;
  SIZE 1.440 BY 5.880 ;
  SYMMETRY X Y ;
  SITE idle_hv ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.640 3.470 0.800 5.640 ;
        RECT 0.000 5.640 1.440 6.120 ;
    END
  END VDD
  PIN VINT
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal2 ;
        RECT 0.620 0.000 0.820 0.640 ;
        RECT 0.000 0.640 1.440 1.040 ;
    END
  END VINT
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.240 1.440 0.240 ;
        RECT 0.640 0.240 0.800 2.445 ;
    END
  END VSS
END hv_tap

END LIBRARY
