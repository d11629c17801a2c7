VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ifsi_x1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ifsi_x1 0 0 ;
  SIZE 22.080 BY 5.880 ;
  SYMMETRY X Y ;
  SITE idle_hv ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 13.600 1.535 14.000 2.020 ;
        RECT 8.560 2.020 15.920 2.180 ;
        RECT 8.560 2.180 8.720 2.860 ;
        RECT 13.600 2.180 14.000 2.245 ;
        RECT 15.760 2.180 15.920 3.700 ;
        RECT 8.510 2.860 8.770 3.020 ;
        RECT 15.760 3.700 16.400 3.860 ;
        RECT 16.240 3.860 16.400 4.895 ;
        RECT 16.215 4.895 16.425 5.185 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 16.720 0.575 16.880 1.180 ;
        RECT 16.240 1.180 16.880 1.340 ;
        RECT 16.240 1.340 16.400 2.375 ;
        RECT 16.240 2.375 16.880 2.600 ;
        RECT 16.480 2.600 16.880 3.085 ;
        RECT 16.720 3.085 16.880 5.370 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 15.760 4.090 15.920 5.640 ;
        RECT 4.240 4.510 4.400 5.640 ;
        RECT 7.120 5.090 7.280 5.640 ;
        RECT 17.680 5.100 17.840 5.640 ;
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
        RECT 0.400 0.240 0.560 1.700 ;
        RECT 2.320 0.240 2.480 1.600 ;
        RECT 15.760 0.240 15.920 0.590 ;
        RECT 17.680 0.240 17.840 1.700 ;
        RECT 20.560 0.240 20.720 1.700 ;
        RECT 2.320 1.600 3.920 1.760 ;
        RECT 3.760 1.760 3.920 2.020 ;
        RECT 3.760 2.020 4.400 2.180 ;
        RECT 4.240 2.180 4.400 2.860 ;
        RECT 3.710 2.860 4.400 3.020 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.360 0.465 1.520 4.120 ;
      RECT 18.640 0.465 18.800 0.760 ;
      RECT 19.600 0.465 19.760 0.760 ;
      RECT 3.280 0.475 3.440 0.760 ;
      RECT 5.175 0.555 5.385 0.985 ;
      RECT 6.135 0.555 6.345 0.985 ;
      RECT 8.055 0.555 8.265 0.985 ;
      RECT 9.975 0.555 10.185 0.985 ;
      RECT 11.895 0.555 12.105 0.985 ;
      RECT 13.815 0.555 14.025 0.985 ;
      RECT 21.520 0.555 21.680 2.020 ;
      RECT 7.120 0.630 7.280 1.180 ;
      RECT 9.040 0.630 9.200 1.180 ;
      RECT 10.960 0.630 11.120 1.180 ;
      RECT 12.880 0.630 13.040 1.180 ;
      RECT 14.800 0.630 14.960 1.180 ;
      RECT 3.280 0.760 4.880 0.920 ;
      RECT 18.640 0.760 19.760 0.920 ;
      RECT 3.280 0.920 3.440 1.040 ;
      RECT 4.720 0.920 4.880 2.440 ;
      RECT 18.640 0.920 18.800 1.745 ;
      RECT 19.600 0.920 19.760 2.440 ;
      RECT 5.680 1.180 14.960 1.340 ;
      RECT 5.680 1.340 5.840 2.020 ;
      RECT 3.255 1.955 3.465 2.020 ;
      RECT 5.175 1.955 5.385 2.020 ;
      RECT 19.095 1.955 19.305 2.245 ;
      RECT 20.055 1.955 20.265 2.020 ;
      RECT 1.840 2.020 3.465 2.180 ;
      RECT 5.175 2.020 5.840 2.180 ;
      RECT 20.055 2.020 21.680 2.180 ;
      RECT 1.840 2.180 2.000 2.860 ;
      RECT 3.255 2.180 3.465 2.245 ;
      RECT 5.175 2.180 5.385 2.245 ;
      RECT 20.055 2.180 20.265 2.245 ;
      RECT 21.520 2.180 21.680 4.120 ;
      RECT 19.120 2.245 19.280 2.860 ;
      RECT 4.720 2.440 6.320 2.600 ;
      RECT 9.040 2.440 15.440 2.600 ;
      RECT 19.600 2.440 20.720 2.600 ;
      RECT 6.160 2.600 6.320 2.860 ;
      RECT 9.040 2.600 9.200 3.280 ;
      RECT 14.320 2.600 14.480 4.055 ;
      RECT 15.280 2.600 15.440 2.860 ;
      RECT 20.560 2.600 20.720 3.280 ;
      RECT 20.055 2.795 20.265 2.860 ;
      RECT 21.015 2.795 21.225 2.860 ;
      RECT 1.790 2.860 2.050 3.020 ;
      RECT 2.750 2.860 3.440 3.020 ;
      RECT 4.720 2.860 5.890 3.020 ;
      RECT 6.160 2.860 7.760 3.020 ;
      RECT 15.230 2.860 15.490 3.020 ;
      RECT 17.150 2.860 17.410 3.020 ;
      RECT 18.110 2.860 18.370 3.020 ;
      RECT 19.070 2.860 19.330 3.020 ;
      RECT 19.600 2.860 20.265 3.020 ;
      RECT 20.990 2.860 21.250 3.020 ;
      RECT 1.840 3.020 2.000 3.635 ;
      RECT 3.280 3.020 3.440 3.280 ;
      RECT 4.720 3.020 4.880 3.700 ;
      RECT 7.600 3.020 7.760 4.540 ;
      RECT 17.200 3.020 17.360 3.700 ;
      RECT 18.160 3.020 18.320 3.280 ;
      RECT 19.600 3.020 19.760 3.280 ;
      RECT 20.055 3.020 20.265 3.085 ;
      RECT 21.015 3.020 21.225 3.085 ;
      RECT 21.040 3.085 21.200 3.700 ;
      RECT 4.215 3.215 4.425 3.280 ;
      RECT 5.175 3.215 5.385 3.505 ;
      RECT 3.280 3.280 4.425 3.440 ;
      RECT 8.560 3.280 9.200 3.440 ;
      RECT 18.160 3.280 19.760 3.440 ;
      RECT 20.080 3.280 20.720 3.440 ;
      RECT 4.215 3.440 4.425 3.505 ;
      RECT 8.560 3.440 8.720 3.700 ;
      RECT 20.080 3.440 20.240 3.700 ;
      RECT 5.200 3.505 5.360 4.120 ;
      RECT 0.855 3.635 1.065 3.925 ;
      RECT 1.815 3.635 2.025 3.925 ;
      RECT 7.095 3.635 7.305 3.925 ;
      RECT 8.055 3.635 8.265 3.700 ;
      RECT 15.255 3.635 15.465 3.925 ;
      RECT 17.655 3.635 17.865 3.700 ;
      RECT 4.240 3.700 4.880 3.860 ;
      RECT 8.055 3.700 8.720 3.860 ;
      RECT 17.200 3.700 17.865 3.860 ;
      RECT 18.160 3.700 20.240 3.860 ;
      RECT 20.560 3.700 21.200 3.860 ;
      RECT 4.240 3.860 4.400 4.120 ;
      RECT 8.055 3.860 8.265 3.925 ;
      RECT 17.655 3.860 17.865 3.925 ;
      RECT 18.160 3.860 18.320 4.120 ;
      RECT 20.560 3.860 20.720 4.120 ;
      RECT 0.880 3.925 1.040 4.895 ;
      RECT 7.120 3.925 7.280 4.540 ;
      RECT 15.280 3.925 15.440 4.120 ;
      RECT 14.295 4.055 14.505 4.345 ;
      RECT 17.175 4.055 17.385 4.120 ;
      RECT 1.360 4.120 4.400 4.280 ;
      RECT 5.200 4.120 5.840 4.280 ;
      RECT 14.800 4.120 15.440 4.280 ;
      RECT 17.175 4.120 18.320 4.280 ;
      RECT 18.640 4.120 20.720 4.280 ;
      RECT 21.040 4.120 21.680 4.280 ;
      RECT 1.360 4.280 1.520 4.960 ;
      RECT 5.680 4.280 5.840 4.540 ;
      RECT 14.800 4.280 14.960 4.540 ;
      RECT 17.175 4.280 17.385 4.345 ;
      RECT 18.640 4.280 18.800 4.540 ;
      RECT 21.040 4.280 21.200 4.540 ;
      RECT 15.255 4.475 15.465 5.185 ;
      RECT 19.095 4.475 19.305 4.540 ;
      RECT 5.200 4.510 5.360 5.450 ;
      RECT 5.680 4.540 7.280 4.700 ;
      RECT 7.600 4.540 14.960 4.700 ;
      RECT 17.200 4.540 18.800 4.700 ;
      RECT 19.095 4.540 21.200 4.700 ;
      RECT 6.160 4.700 6.320 5.410 ;
      RECT 14.800 4.700 14.960 5.450 ;
      RECT 17.200 4.700 17.360 4.895 ;
      RECT 19.095 4.700 19.305 4.765 ;
      RECT 3.280 4.745 3.440 5.310 ;
      RECT 0.855 4.895 1.065 5.185 ;
      RECT 2.320 4.895 2.480 4.960 ;
      RECT 7.575 4.895 7.785 4.960 ;
      RECT 14.295 4.895 14.505 4.960 ;
      RECT 17.175 4.895 17.385 5.185 ;
      RECT 1.360 4.960 2.480 5.120 ;
      RECT 7.575 4.960 14.505 5.120 ;
      RECT 2.320 5.120 2.480 5.460 ;
      RECT 7.575 5.120 7.785 5.185 ;
      RECT 14.295 5.120 14.505 5.185 ;
    LAYER Metal2 ;
      RECT 3.215 2.000 5.425 2.200 ;
      RECT 19.055 2.000 20.305 2.200 ;
      RECT 20.015 2.840 21.265 3.040 ;
      RECT 4.175 3.260 5.425 3.460 ;
      RECT 0.815 3.680 2.065 3.880 ;
      RECT 7.055 3.680 8.305 3.880 ;
      RECT 15.215 3.680 17.905 3.880 ;
      RECT 14.255 4.100 17.425 4.300 ;
      RECT 15.215 4.520 19.345 4.720 ;
      RECT 0.815 4.940 7.825 5.140 ;
      RECT 14.255 4.940 15.505 5.140 ;
      RECT 16.175 4.940 17.425 5.140 ;
  END
END ifsi_x1

END LIBRARY
