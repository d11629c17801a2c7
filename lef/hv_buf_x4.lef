VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO hv_buf_x4
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN hv_buf_x4 0 0 ;
  SIZE 5.760 BY 5.880 ;
  SYMMETRY X Y ;
  SITE idle_hv ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.480 2.375 4.880 2.860 ;
        RECT 4.480 2.860 4.930 3.020 ;
        RECT 4.480 3.020 4.880 3.085 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.360 0.555 1.520 1.600 ;
        RECT 3.280 0.555 3.440 1.600 ;
        RECT 1.360 1.600 3.440 1.760 ;
        RECT 1.360 1.760 1.520 2.375 ;
        RECT 3.280 1.760 3.440 5.460 ;
        RECT 1.120 2.375 1.520 3.085 ;
        RECT 1.360 3.085 1.520 5.460 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.400 3.500 0.560 5.640 ;
        RECT 2.320 3.500 2.480 5.640 ;
        RECT 4.240 3.500 4.400 5.640 ;
        RECT 0.000 5.640 5.760 6.120 ;
    END
  END VDD
  PIN VINT
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 0.640 5.760 1.040 ;
    END
  END VINT
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.240 5.760 0.240 ;
        RECT 0.400 0.240 0.560 1.280 ;
        RECT 2.320 0.240 2.480 1.280 ;
        RECT 4.240 0.240 4.400 1.280 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 5.200 0.555 5.360 2.020 ;
      RECT 3.760 2.020 5.360 2.180 ;
      RECT 3.760 2.180 3.920 2.860 ;
      RECT 5.200 2.180 5.360 5.460 ;
      RECT 3.710 2.860 3.970 3.020 ;
  END
END hv_buf_x4

END LIBRARY
