VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO hv_tielo
  CLASS CORE TIELOW ;
  ORIGIN 0 0 ;
  FOREIGN hv_tielo 0 0 ;
  SIZE 1.920 BY 5.880 ;
  SYMMETRY X Y ;
  SITE idle_hv ;
  PIN L_LO
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.360 0.555 1.520 1.535 ;
        RECT 1.360 1.535 1.760 2.245 ;
    END
  END L_LO
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.400 5.100 0.560 5.640 ;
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
  OBS
    LAYER Metal1 ;
      RECT 0.830 2.860 1.090 3.020 ;
      RECT 0.880 3.020 1.040 3.280 ;
      RECT 0.880 3.280 1.520 3.440 ;
      RECT 1.360 3.440 1.520 5.360 ;
  END
END hv_tielo

END LIBRARY
