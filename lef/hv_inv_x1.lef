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
        RECT 0.640 2.375 1.040 2.860 ;
        RECT 0.640 2.860 1.090 3.020 ;
        RECT 0.640 3.020 1.040 3.085 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.360 0.555 1.520 1.535 ;
        RECT 1.360 1.535 1.760 2.245 ;
        RECT 1.360 2.245 1.520 5.460 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.400 3.500 0.560 5.640 ;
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
        RECT 0.400 0.240 0.560 1.280 ;
    END
  END VSS
END hv_inv_x1

END LIBRARY
