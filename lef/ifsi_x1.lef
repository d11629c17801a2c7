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
        RECT 16.240 1.535 16.640 2.245 ;
        RECT 16.240 2.245 16.400 2.860 ;
        RECT 16.190 2.860 16.450 3.020 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.360 0.485 1.520 1.535 ;
        RECT 1.120 1.535 1.520 2.020 ;
        RECT 0.880 2.020 1.520 2.245 ;
        RECT 0.880 2.245 1.040 3.280 ;
        RECT 0.880 3.280 1.520 3.440 ;
        RECT 1.360 3.440 1.520 5.460 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.400 3.500 0.560 5.640 ;
        RECT 2.320 3.500 2.480 5.640 ;
        RECT 6.160 4.510 6.320 5.640 ;
        RECT 18.640 4.510 18.800 5.640 ;
        RECT 10.000 5.090 10.160 5.640 ;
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
        RECT 0.400 0.240 0.560 1.380 ;
        RECT 2.320 0.240 2.480 0.740 ;
        RECT 4.240 0.240 4.400 1.600 ;
        RECT 6.160 0.240 6.320 1.700 ;
        RECT 18.160 0.240 18.320 2.860 ;
        RECT 13.335 1.535 13.545 1.600 ;
        RECT 3.280 1.600 4.400 1.760 ;
        RECT 13.335 1.600 14.000 1.760 ;
        RECT 3.280 1.760 3.440 2.860 ;
        RECT 13.335 1.760 13.545 1.825 ;
        RECT 13.840 1.760 14.000 2.860 ;
        RECT 15.760 1.830 15.920 2.860 ;
        RECT 2.750 2.860 3.440 3.020 ;
        RECT 13.840 2.860 15.920 3.020 ;
        RECT 16.720 2.860 18.370 3.020 ;
        RECT 15.760 3.020 15.920 3.280 ;
        RECT 16.720 3.020 16.880 3.280 ;
        RECT 15.760 3.280 16.880 3.440 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 5.200 0.465 5.360 1.600 ;
      RECT 7.120 0.465 7.280 1.600 ;
      RECT 3.280 0.475 3.440 1.180 ;
      RECT 8.055 0.555 8.265 0.985 ;
      RECT 9.975 0.555 10.185 0.985 ;
      RECT 11.895 0.555 12.105 0.985 ;
      RECT 13.815 0.555 14.025 0.985 ;
      RECT 15.735 0.555 15.945 0.985 ;
      RECT 17.655 0.555 17.865 0.985 ;
      RECT 9.040 0.630 9.200 1.180 ;
      RECT 10.960 0.630 11.120 1.180 ;
      RECT 12.880 0.630 13.040 1.180 ;
      RECT 14.800 0.630 14.960 1.180 ;
      RECT 16.720 0.630 16.880 1.180 ;
      RECT 2.800 1.180 3.440 1.340 ;
      RECT 9.040 1.180 16.880 1.340 ;
      RECT 2.800 1.340 2.960 2.440 ;
      RECT 9.520 1.340 9.680 2.375 ;
      RECT 14.800 1.340 14.960 2.395 ;
      RECT 10.455 1.535 10.665 1.600 ;
      RECT 11.415 1.535 11.625 1.600 ;
      RECT 12.375 1.535 12.585 1.600 ;
      RECT 4.720 1.600 5.840 1.760 ;
      RECT 6.640 1.600 7.280 1.760 ;
      RECT 8.080 1.600 9.200 1.760 ;
      RECT 10.000 1.600 10.665 1.760 ;
      RECT 11.415 1.600 12.585 1.760 ;
      RECT 4.720 1.760 4.880 2.020 ;
      RECT 5.680 1.760 5.840 2.020 ;
      RECT 6.640 1.760 6.800 2.020 ;
      RECT 8.080 1.760 8.240 2.395 ;
      RECT 9.040 1.760 9.200 2.860 ;
      RECT 10.000 1.760 10.160 2.460 ;
      RECT 10.455 1.760 10.665 1.825 ;
      RECT 11.415 1.760 11.625 1.825 ;
      RECT 11.920 1.760 12.080 2.460 ;
      RECT 12.375 1.760 12.585 1.825 ;
      RECT 10.960 1.860 11.120 2.440 ;
      RECT 12.880 1.860 13.040 2.440 ;
      RECT 4.240 2.020 4.880 2.180 ;
      RECT 5.680 2.020 7.280 2.180 ;
      RECT 4.240 2.180 4.400 3.700 ;
      RECT 7.120 2.180 7.280 2.860 ;
      RECT 8.535 2.375 8.745 2.665 ;
      RECT 9.495 2.375 9.705 2.665 ;
      RECT 1.840 2.440 2.960 2.600 ;
      RECT 5.200 2.440 6.320 2.600 ;
      RECT 10.480 2.440 11.120 2.600 ;
      RECT 12.400 2.440 13.040 2.600 ;
      RECT 1.840 2.600 2.000 2.860 ;
      RECT 5.200 2.600 5.360 2.860 ;
      RECT 6.160 2.600 6.320 2.860 ;
      RECT 10.480 2.600 10.640 2.860 ;
      RECT 12.400 2.600 12.560 2.860 ;
      RECT 8.560 2.665 8.720 2.860 ;
      RECT 1.790 2.860 2.050 3.020 ;
      RECT 3.710 2.860 3.970 3.020 ;
      RECT 4.670 2.860 5.360 3.020 ;
      RECT 5.630 2.860 5.890 3.020 ;
      RECT 6.160 2.860 6.850 3.020 ;
      RECT 7.120 2.860 7.810 3.020 ;
      RECT 8.510 2.860 8.770 3.020 ;
      RECT 9.040 2.860 12.560 3.020 ;
      RECT 1.840 3.020 2.000 3.215 ;
      RECT 3.760 3.020 3.920 3.215 ;
      RECT 5.680 3.020 5.840 3.280 ;
      RECT 6.640 3.020 6.800 3.280 ;
      RECT 8.560 3.020 8.720 3.280 ;
      RECT 9.040 3.020 9.200 3.700 ;
      RECT 1.815 3.215 2.025 3.505 ;
      RECT 2.775 3.215 2.985 3.505 ;
      RECT 3.735 3.215 3.945 3.505 ;
      RECT 4.695 3.215 4.905 3.280 ;
      RECT 4.695 3.280 5.840 3.440 ;
      RECT 6.640 3.280 8.720 3.440 ;
      RECT 4.695 3.440 4.905 3.505 ;
      RECT 5.680 3.440 5.840 3.700 ;
      RECT 2.800 3.505 2.960 4.120 ;
      RECT 4.240 3.700 4.880 3.860 ;
      RECT 5.680 3.700 9.200 3.860 ;
      RECT 4.720 3.860 4.880 4.960 ;
      RECT 6.160 3.860 6.320 4.120 ;
      RECT 4.215 4.055 4.425 4.120 ;
      RECT 5.175 4.055 5.385 4.345 ;
      RECT 2.800 4.120 4.425 4.280 ;
      RECT 6.160 4.120 6.800 4.280 ;
      RECT 4.215 4.280 4.425 4.345 ;
      RECT 6.640 4.280 6.800 4.540 ;
      RECT 5.200 4.345 5.360 5.450 ;
      RECT 17.680 4.510 17.840 4.540 ;
      RECT 6.640 4.540 7.280 4.700 ;
      RECT 8.080 4.540 17.840 4.700 ;
      RECT 7.120 4.700 7.280 5.360 ;
      RECT 8.080 4.700 8.240 5.360 ;
      RECT 17.680 4.700 17.840 5.450 ;
      RECT 3.280 4.745 3.440 5.310 ;
      RECT 4.240 4.895 4.400 4.960 ;
      RECT 4.240 4.960 4.880 5.120 ;
      RECT 4.240 5.120 4.400 5.460 ;
    LAYER Metal2 ;
      RECT 10.415 1.580 11.665 1.780 ;
      RECT 12.335 1.580 13.585 1.780 ;
      RECT 8.495 2.420 9.745 2.620 ;
      RECT 1.775 3.260 3.025 3.460 ;
      RECT 3.695 3.260 4.945 3.460 ;
      RECT 4.175 4.100 5.425 4.300 ;
  END
END ifsi_x1

END LIBRARY
