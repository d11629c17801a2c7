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
        RECT 0.465 0.555 0.625 1.535 ;
        RECT 0.465 1.535 0.800 3.170 ;
    END
  END L_LO
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.465 5.100 0.625 5.640 ;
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
        RECT 1.295 0.240 1.455 1.280 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.295 2.890 1.650 3.170 ;
      RECT 1.295 3.170 1.455 5.360 ;
  END
END hv_tielo

END LIBRARY
