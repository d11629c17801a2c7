VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO hv_inv_x1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN hv_inv_x1 0 0 ;
  SIZE 1.920 BY 5.880 ;
  SYMMETRY X Y ;
  SITE idle_hv ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.160 1.535 0.320 2.890 ;
        RECT 0.160 2.890 0.530 3.170 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.295 0.555 1.455 1.535 ;
        RECT 1.120 1.535 1.455 3.170 ;
        RECT 1.295 3.170 1.455 5.460 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.465 3.500 0.625 5.640 ;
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
        RECT 0.465 0.240 0.625 1.280 ;
    END
  END VSS
END hv_inv_x1

END LIBRARY
