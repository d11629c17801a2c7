VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO hv_fill_1
  CLASS CORE SPACER ;
  ORIGIN 0 0 ;
  FOREIGN hv_fill_1 0 0 ;
  SIZE 0.480 BY 5.880 ;
  SYMMETRY X Y ;
  SITE idle_hv ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 5.640 0.480 6.120 ;
    END
  END VDD
  PIN VINT
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 0.640 0.480 1.040 ;
    END
  END VINT
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.240 0.480 0.240 ;
    END
  END VSS
END hv_fill_1

END LIBRARY
