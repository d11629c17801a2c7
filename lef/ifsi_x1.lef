VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ifsi_x1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ifsi_x1 0 0 ;
  SIZE 19.200 BY 5.880 ;
  SYMMETRY X Y ;
  SITE idle_hv ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.520 1.535 3.920 2.245 ;
        RECT 3.760 2.245 3.920 2.860 ;
        RECT 3.710 2.860 3.970 3.020 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 16.720 0.485 16.880 1.535 ;
        RECT 16.480 1.535 16.880 2.245 ;
        RECT 16.720 2.245 16.880 5.460 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 15.760 3.500 15.920 5.640 ;
        RECT 17.680 3.500 17.840 5.640 ;
        RECT 1.360 4.510 1.520 5.640 ;
        RECT 3.280 5.090 3.440 5.640 ;
        RECT 0.000 5.640 19.200 6.120 ;
    END
  END VDD
  PIN VINT
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 0.640 19.200 1.040 ;
    END
  END VINT
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.240 19.200 0.240 ;
        RECT 0.880 0.240 1.040 2.860 ;
        RECT 13.840 0.240 14.000 1.700 ;
        RECT 15.760 0.240 15.920 1.700 ;
        RECT 17.680 0.240 17.840 0.740 ;
        RECT 6.615 1.535 6.825 1.600 ;
        RECT 6.160 1.600 6.825 1.760 ;
        RECT 6.160 1.760 6.320 2.440 ;
        RECT 6.615 1.760 6.825 1.825 ;
        RECT 4.240 1.830 4.400 2.860 ;
        RECT 5.680 2.440 6.320 2.600 ;
        RECT 5.680 2.600 5.840 2.860 ;
        RECT 0.830 2.860 1.090 3.020 ;
        RECT 4.240 2.860 5.840 3.020 ;
        RECT 0.880 3.020 1.040 3.280 ;
        RECT 4.240 3.020 4.400 3.280 ;
        RECT 0.880 3.280 4.400 3.440 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 14.800 0.465 14.960 1.600 ;
      RECT 11.920 0.475 12.080 0.760 ;
      RECT 12.880 0.475 13.040 0.760 ;
      RECT 18.640 0.475 18.800 2.020 ;
      RECT 1.335 0.555 1.545 0.985 ;
      RECT 2.295 0.555 2.505 0.985 ;
      RECT 4.215 0.555 4.425 0.985 ;
      RECT 6.135 0.555 6.345 0.985 ;
      RECT 8.055 0.555 8.265 0.985 ;
      RECT 9.975 0.555 10.185 0.985 ;
      RECT 3.280 0.630 3.440 1.180 ;
      RECT 5.200 0.630 5.360 1.180 ;
      RECT 7.120 0.630 7.280 1.180 ;
      RECT 9.040 0.630 9.200 1.180 ;
      RECT 10.960 0.630 11.120 1.180 ;
      RECT 11.920 0.760 13.040 0.920 ;
      RECT 11.920 0.920 12.080 1.180 ;
      RECT 12.880 0.920 13.040 1.040 ;
      RECT 3.280 1.180 11.120 1.340 ;
      RECT 11.440 1.180 12.080 1.340 ;
      RECT 5.200 1.340 5.360 2.395 ;
      RECT 10.480 1.340 10.640 1.955 ;
      RECT 11.440 1.340 11.600 1.600 ;
      RECT 7.575 1.535 7.785 1.600 ;
      RECT 8.535 1.535 8.745 1.600 ;
      RECT 9.495 1.535 9.705 1.600 ;
      RECT 7.575 1.600 8.745 1.760 ;
      RECT 9.495 1.600 10.160 1.760 ;
      RECT 10.960 1.600 11.600 1.760 ;
      RECT 14.320 1.600 14.960 1.760 ;
      RECT 7.575 1.760 7.785 1.825 ;
      RECT 8.080 1.760 8.240 2.460 ;
      RECT 8.535 1.760 8.745 1.825 ;
      RECT 9.495 1.760 9.705 1.825 ;
      RECT 10.000 1.760 10.160 2.460 ;
      RECT 10.960 1.760 11.120 2.440 ;
      RECT 14.320 1.760 14.480 2.020 ;
      RECT 7.120 1.860 7.280 2.860 ;
      RECT 9.040 1.860 9.200 2.440 ;
      RECT 10.455 1.955 10.665 2.245 ;
      RECT 11.415 1.955 11.625 2.245 ;
      RECT 13.360 2.020 14.480 2.180 ;
      RECT 17.680 2.020 18.800 2.180 ;
      RECT 13.360 2.180 13.520 2.860 ;
      RECT 17.680 2.180 17.840 2.440 ;
      RECT 18.640 2.180 18.800 5.450 ;
      RECT 11.440 2.245 11.600 2.440 ;
      RECT 8.560 2.440 9.200 2.600 ;
      RECT 10.480 2.440 11.120 2.600 ;
      RECT 11.440 2.440 12.080 2.600 ;
      RECT 17.200 2.440 17.840 2.600 ;
      RECT 8.560 2.600 8.720 2.860 ;
      RECT 10.480 2.600 10.640 2.860 ;
      RECT 11.920 2.600 12.080 2.860 ;
      RECT 17.200 2.600 17.360 2.860 ;
      RECT 12.855 2.795 13.065 2.860 ;
      RECT 13.815 2.795 14.025 2.860 ;
      RECT 7.120 2.860 11.650 3.020 ;
      RECT 11.920 2.860 13.065 3.020 ;
      RECT 13.310 2.860 13.570 3.020 ;
      RECT 13.815 2.860 14.530 3.020 ;
      RECT 14.800 2.860 16.400 3.020 ;
      RECT 17.150 2.860 17.410 3.020 ;
      RECT 18.110 2.860 18.370 3.020 ;
      RECT 11.440 3.020 11.600 4.120 ;
      RECT 12.855 3.020 13.065 3.085 ;
      RECT 13.360 3.020 13.520 3.280 ;
      RECT 13.815 3.020 14.025 3.085 ;
      RECT 14.800 3.020 14.960 3.280 ;
      RECT 16.240 3.020 16.400 3.635 ;
      RECT 18.160 3.020 18.320 3.635 ;
      RECT 12.400 3.280 13.520 3.440 ;
      RECT 14.320 3.280 14.960 3.440 ;
      RECT 12.400 3.440 12.560 4.540 ;
      RECT 14.320 3.440 14.480 3.700 ;
      RECT 16.215 3.635 16.425 3.925 ;
      RECT 18.135 3.635 18.345 3.925 ;
      RECT 13.840 3.700 14.480 3.860 ;
      RECT 13.840 3.860 14.000 4.120 ;
      RECT 11.895 4.055 12.105 4.120 ;
      RECT 12.855 4.055 13.065 4.120 ;
      RECT 0.400 4.120 4.400 4.280 ;
      RECT 11.440 4.120 12.105 4.280 ;
      RECT 12.855 4.120 14.000 4.280 ;
      RECT 0.400 4.280 0.560 5.450 ;
      RECT 4.240 4.280 4.400 4.540 ;
      RECT 11.895 4.280 12.105 4.345 ;
      RECT 12.855 4.280 13.065 4.345 ;
      RECT 13.360 4.280 13.520 4.540 ;
      RECT 2.800 4.540 3.920 4.700 ;
      RECT 4.240 4.540 11.600 4.700 ;
      RECT 11.920 4.540 12.560 4.700 ;
      RECT 13.360 4.540 14.000 4.700 ;
      RECT 2.800 4.700 2.960 4.960 ;
      RECT 3.760 4.700 3.920 4.960 ;
      RECT 11.440 4.700 11.600 4.895 ;
      RECT 11.920 4.700 12.080 5.460 ;
      RECT 13.840 4.700 14.000 5.360 ;
      RECT 12.880 4.795 13.040 4.960 ;
      RECT 2.320 4.895 2.480 4.960 ;
      RECT 10.960 4.895 11.120 4.960 ;
      RECT 11.415 4.895 11.625 5.185 ;
      RECT 12.375 4.895 12.585 4.960 ;
      RECT 2.320 4.960 2.960 5.120 ;
      RECT 3.760 4.960 11.120 5.120 ;
      RECT 12.375 4.960 13.040 5.120 ;
      RECT 2.320 5.120 2.480 5.460 ;
      RECT 10.960 5.120 11.120 5.460 ;
      RECT 12.375 5.120 12.585 5.185 ;
      RECT 12.880 5.120 13.040 5.360 ;
    LAYER Metal2 ;
      RECT 6.575 1.580 7.825 1.780 ;
      RECT 8.495 1.580 9.745 1.780 ;
      RECT 10.415 2.000 11.665 2.200 ;
      RECT 12.815 2.840 14.065 3.040 ;
      RECT 16.175 3.680 18.385 3.880 ;
      RECT 11.855 4.100 13.105 4.300 ;
      RECT 11.375 4.940 12.625 5.140 ;
  END
END ifsi_x1

END LIBRARY
