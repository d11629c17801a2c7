VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ifsb_x1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ifsb_x1 0 0 ;
  SIZE 22.080 BY 5.880 ;
  SYMMETRY X Y ;
  SITE idle_hv ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 10.240 1.535 10.640 1.600 ;
        RECT 10.240 1.600 11.600 1.760 ;
        RECT 10.240 1.760 10.640 2.020 ;
        RECT 11.440 1.760 11.600 2.440 ;
        RECT 8.560 2.020 10.640 2.180 ;
        RECT 8.560 2.180 8.720 2.860 ;
        RECT 10.240 2.180 10.640 2.245 ;
        RECT 11.440 2.440 12.080 2.600 ;
        RECT 11.920 2.600 12.080 3.280 ;
        RECT 8.510 2.860 8.770 3.020 ;
        RECT 12.880 2.860 13.570 3.020 ;
        RECT 15.760 2.860 16.450 3.020 ;
        RECT 12.880 3.020 13.040 3.280 ;
        RECT 15.760 3.020 15.920 3.280 ;
        RECT 17.175 3.215 17.385 3.280 ;
        RECT 11.920 3.280 17.385 3.440 ;
        RECT 17.175 3.440 17.385 3.505 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 19.600 0.575 19.760 1.535 ;
        RECT 19.360 1.535 19.760 2.020 ;
        RECT 19.120 2.020 19.760 2.245 ;
        RECT 19.120 2.245 19.280 2.860 ;
        RECT 19.120 2.860 19.760 3.020 ;
        RECT 19.600 3.020 19.760 5.370 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 20.560 4.090 20.720 5.640 ;
        RECT 2.320 4.510 2.480 5.640 ;
        RECT 12.880 5.050 13.040 5.640 ;
        RECT 3.280 5.090 3.440 5.640 ;
        RECT 18.640 5.100 18.800 5.640 ;
        RECT 0.000 5.640 22.080 6.120 ;
    END
  END VDD
  PIN VINT
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 0.640 22.080 1.040 ;
    END
  END VINT
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.240 22.080 0.240 ;
        RECT 13.840 0.240 14.000 1.535 ;
        RECT 15.760 0.240 15.920 1.700 ;
        RECT 18.640 0.240 18.800 1.700 ;
        RECT 20.560 0.240 20.720 0.690 ;
        RECT 13.815 1.535 14.025 1.825 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 14.800 0.465 14.960 1.600 ;
      RECT 16.720 0.465 16.880 0.760 ;
      RECT 17.680 0.465 17.840 0.760 ;
      RECT 21.520 0.475 21.680 2.440 ;
      RECT 1.335 0.555 1.545 0.985 ;
      RECT 2.295 0.555 2.505 0.985 ;
      RECT 4.215 0.555 4.425 0.985 ;
      RECT 6.135 0.555 6.345 0.985 ;
      RECT 8.055 0.555 8.265 0.985 ;
      RECT 9.975 0.555 10.185 0.985 ;
      RECT 12.880 0.555 13.040 0.760 ;
      RECT 3.280 0.630 3.440 1.180 ;
      RECT 5.200 0.630 5.360 1.180 ;
      RECT 7.120 0.630 7.280 1.180 ;
      RECT 9.040 0.630 9.200 1.180 ;
      RECT 10.960 0.630 11.120 0.760 ;
      RECT 10.960 0.760 13.040 0.920 ;
      RECT 16.720 0.760 17.840 0.920 ;
      RECT 10.960 0.920 11.120 1.180 ;
      RECT 12.880 0.920 13.040 1.180 ;
      RECT 16.720 0.920 16.880 1.745 ;
      RECT 17.680 0.920 17.840 3.700 ;
      RECT 3.280 1.180 11.120 1.340 ;
      RECT 12.880 1.180 13.520 1.340 ;
      RECT 13.360 1.340 13.520 2.020 ;
      RECT 12.855 1.535 13.065 1.600 ;
      RECT 12.400 1.600 13.065 1.760 ;
      RECT 14.800 1.600 15.440 1.760 ;
      RECT 12.400 1.760 12.560 2.795 ;
      RECT 12.855 1.760 13.065 1.825 ;
      RECT 15.280 1.760 15.440 2.020 ;
      RECT 17.175 1.955 17.385 2.020 ;
      RECT 18.135 1.955 18.345 2.245 ;
      RECT 13.360 2.020 14.000 2.180 ;
      RECT 15.280 2.020 17.385 2.180 ;
      RECT 13.840 2.180 14.000 2.440 ;
      RECT 17.175 2.180 17.385 2.245 ;
      RECT 18.160 2.245 18.320 2.440 ;
      RECT 0.400 2.440 1.520 2.600 ;
      RECT 13.840 2.440 16.880 2.600 ;
      RECT 18.160 2.440 18.800 2.600 ;
      RECT 20.080 2.440 21.680 2.600 ;
      RECT 0.400 2.600 0.560 5.410 ;
      RECT 1.360 2.600 1.520 3.700 ;
      RECT 13.840 2.600 14.000 2.860 ;
      RECT 16.720 2.600 16.880 2.860 ;
      RECT 18.640 2.600 18.800 3.280 ;
      RECT 20.080 2.600 20.240 2.860 ;
      RECT 21.520 2.600 21.680 5.450 ;
      RECT 10.935 2.795 11.145 2.860 ;
      RECT 12.375 2.795 12.585 2.860 ;
      RECT 0.830 2.860 1.090 3.020 ;
      RECT 1.790 2.860 2.050 3.020 ;
      RECT 10.000 2.860 11.145 3.020 ;
      RECT 11.390 2.860 11.650 3.020 ;
      RECT 12.350 2.860 12.610 3.020 ;
      RECT 13.840 2.860 14.530 3.020 ;
      RECT 16.720 2.860 17.410 3.020 ;
      RECT 18.110 2.860 18.370 3.020 ;
      RECT 20.030 2.860 20.290 3.020 ;
      RECT 20.560 2.860 21.250 3.020 ;
      RECT 0.880 3.020 1.040 4.120 ;
      RECT 1.840 3.020 2.000 3.280 ;
      RECT 10.000 3.020 10.160 3.280 ;
      RECT 10.935 3.020 11.145 3.085 ;
      RECT 11.440 3.020 11.600 3.700 ;
      RECT 12.375 3.020 12.585 3.085 ;
      RECT 18.160 3.020 18.320 3.215 ;
      RECT 20.560 3.020 20.720 3.280 ;
      RECT 18.135 3.215 18.345 3.505 ;
      RECT 1.840 3.280 10.160 3.440 ;
      RECT 18.640 3.280 19.280 3.440 ;
      RECT 20.080 3.280 20.720 3.440 ;
      RECT 19.120 3.440 19.280 3.635 ;
      RECT 20.080 3.440 20.240 3.635 ;
      RECT 19.095 3.635 19.305 3.925 ;
      RECT 20.055 3.635 20.265 3.925 ;
      RECT 1.360 3.700 17.840 3.860 ;
      RECT 19.120 3.925 19.280 4.120 ;
      RECT 0.880 4.120 2.960 4.280 ;
      RECT 10.960 4.120 19.280 4.280 ;
      RECT 2.800 4.280 2.960 4.540 ;
      RECT 10.960 4.280 11.120 4.960 ;
      RECT 1.360 4.510 1.520 5.450 ;
      RECT 2.800 4.540 3.920 4.700 ;
      RECT 3.760 4.700 3.920 4.960 ;
      RECT 11.920 4.745 12.080 5.310 ;
      RECT 3.760 4.960 11.120 5.120 ;
      RECT 10.960 5.120 11.120 5.460 ;
    LAYER Metal2 ;
      RECT 12.815 1.580 14.065 1.780 ;
      RECT 17.135 2.000 18.385 2.200 ;
      RECT 10.895 2.840 12.625 3.040 ;
      RECT 17.135 3.260 18.385 3.460 ;
      RECT 19.055 3.680 20.305 3.880 ;
  END
END ifsb_x1

END LIBRARY
