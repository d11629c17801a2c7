VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ifsi_x1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ifsi_x1 0 0 ;
  SIZE 18.240 BY 5.880 ;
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
        RECT 2.320 0.485 2.480 1.535 ;
        RECT 2.080 1.535 2.480 2.245 ;
        RECT 2.320 2.245 2.480 5.460 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 1.360 3.500 1.520 5.640 ;
        RECT 3.280 3.500 3.440 5.640 ;
        RECT 17.680 4.510 17.840 5.640 ;
        RECT 9.040 5.090 9.200 5.640 ;
        RECT 4.240 5.200 4.400 5.640 ;
        RECT 0.000 5.640 18.240 6.120 ;
    END
  END VDD
  PIN VINT
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 0.640 18.240 1.040 ;
    END
  END VINT
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.240 18.240 0.240 ;
        RECT 1.360 0.240 1.520 1.380 ;
        RECT 3.280 0.240 3.440 1.700 ;
        RECT 5.200 0.240 5.360 1.700 ;
        RECT 17.200 0.240 17.360 2.860 ;
        RECT 13.335 1.535 13.545 1.600 ;
        RECT 13.335 1.600 14.000 1.760 ;
        RECT 13.335 1.760 13.545 1.825 ;
        RECT 13.840 1.760 14.000 2.860 ;
        RECT 15.760 1.830 15.920 2.860 ;
        RECT 13.840 2.860 15.920 3.020 ;
        RECT 16.720 2.860 17.410 3.020 ;
        RECT 15.760 3.020 15.920 3.280 ;
        RECT 16.720 3.020 16.880 3.280 ;
        RECT 15.760 3.280 16.880 3.440 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 4.240 0.465 4.400 1.600 ;
      RECT 0.400 0.475 0.560 2.020 ;
      RECT 7.095 0.555 7.305 0.985 ;
      RECT 8.055 0.555 8.265 0.985 ;
      RECT 9.975 0.555 10.185 0.985 ;
      RECT 11.895 0.555 12.105 0.985 ;
      RECT 13.815 0.555 14.025 0.985 ;
      RECT 15.735 0.555 15.945 0.985 ;
      RECT 9.040 0.630 9.200 1.180 ;
      RECT 10.960 0.630 11.120 1.180 ;
      RECT 12.880 0.630 13.040 1.180 ;
      RECT 14.800 0.630 14.960 1.180 ;
      RECT 16.720 0.630 16.880 1.180 ;
      RECT 7.600 1.180 16.880 1.340 ;
      RECT 7.600 1.340 7.760 2.375 ;
      RECT 14.800 1.340 14.960 2.395 ;
      RECT 8.535 1.535 8.745 1.600 ;
      RECT 9.495 1.535 9.705 1.600 ;
      RECT 10.455 1.535 10.665 1.600 ;
      RECT 11.415 1.535 11.625 1.600 ;
      RECT 12.375 1.535 12.585 1.600 ;
      RECT 3.760 1.600 4.400 1.760 ;
      RECT 6.160 1.600 7.280 1.760 ;
      RECT 8.080 1.600 8.745 1.760 ;
      RECT 9.495 1.600 10.665 1.760 ;
      RECT 11.415 1.600 12.585 1.760 ;
      RECT 3.760 1.760 3.920 4.540 ;
      RECT 6.160 1.760 6.320 2.440 ;
      RECT 7.120 1.760 7.280 4.120 ;
      RECT 8.080 1.760 8.240 2.460 ;
      RECT 8.535 1.760 8.745 1.825 ;
      RECT 9.495 1.760 9.705 1.825 ;
      RECT 10.000 1.760 10.160 2.460 ;
      RECT 10.455 1.760 10.665 1.825 ;
      RECT 11.415 1.760 11.625 1.825 ;
      RECT 11.920 1.760 12.080 2.460 ;
      RECT 12.375 1.760 12.585 1.825 ;
      RECT 9.040 1.860 9.200 2.440 ;
      RECT 10.960 1.860 11.120 2.440 ;
      RECT 12.880 1.860 13.040 2.440 ;
      RECT 0.400 2.020 1.520 2.180 ;
      RECT 0.400 2.180 0.560 5.450 ;
      RECT 1.360 2.180 1.520 2.440 ;
      RECT 6.615 2.375 6.825 2.665 ;
      RECT 7.575 2.375 7.785 2.665 ;
      RECT 1.360 2.440 2.000 2.600 ;
      RECT 4.240 2.440 6.320 2.600 ;
      RECT 8.560 2.440 9.680 2.600 ;
      RECT 10.480 2.440 11.120 2.600 ;
      RECT 12.400 2.440 13.040 2.600 ;
      RECT 1.840 2.600 2.000 2.860 ;
      RECT 4.240 2.600 4.400 2.795 ;
      RECT 5.680 2.600 5.840 2.860 ;
      RECT 8.560 2.600 8.720 4.120 ;
      RECT 9.520 2.600 9.680 2.860 ;
      RECT 10.480 2.600 10.640 2.860 ;
      RECT 12.400 2.600 12.560 2.860 ;
      RECT 6.640 2.665 6.800 2.860 ;
      RECT 3.255 2.795 3.465 2.860 ;
      RECT 4.215 2.795 4.425 3.085 ;
      RECT 0.830 2.860 1.090 3.020 ;
      RECT 1.790 2.860 2.050 3.020 ;
      RECT 2.800 2.860 3.465 3.020 ;
      RECT 4.670 2.860 4.930 3.020 ;
      RECT 5.630 2.860 5.890 3.020 ;
      RECT 6.160 2.860 6.850 3.020 ;
      RECT 7.550 2.860 7.810 3.020 ;
      RECT 9.520 2.860 12.560 3.020 ;
      RECT 0.880 3.020 1.040 3.635 ;
      RECT 2.800 3.020 2.960 3.635 ;
      RECT 3.255 3.020 3.465 3.085 ;
      RECT 4.720 3.020 4.880 3.280 ;
      RECT 6.160 3.020 6.320 3.280 ;
      RECT 7.600 3.020 7.760 3.635 ;
      RECT 4.720 3.280 6.320 3.440 ;
      RECT 0.855 3.635 1.065 3.925 ;
      RECT 2.775 3.635 2.985 3.925 ;
      RECT 6.615 3.635 6.825 3.700 ;
      RECT 7.575 3.635 7.785 3.925 ;
      RECT 6.160 3.700 6.825 3.860 ;
      RECT 6.160 3.860 6.320 4.120 ;
      RECT 6.615 3.860 6.825 3.925 ;
      RECT 5.680 4.120 6.320 4.280 ;
      RECT 7.120 4.120 8.720 4.280 ;
      RECT 5.680 4.280 5.840 4.540 ;
      RECT 7.120 4.280 7.280 5.360 ;
      RECT 16.720 4.510 16.880 4.540 ;
      RECT 3.760 4.540 5.840 4.700 ;
      RECT 8.080 4.540 16.880 4.700 ;
      RECT 5.680 4.700 5.840 4.960 ;
      RECT 8.080 4.700 8.240 5.360 ;
      RECT 16.720 4.700 16.880 5.450 ;
      RECT 5.200 4.895 5.360 5.460 ;
      RECT 6.160 4.895 6.320 4.960 ;
      RECT 5.680 4.960 6.320 5.120 ;
      RECT 6.160 5.120 6.320 5.460 ;
    LAYER Metal2 ;
      RECT 8.495 1.580 9.745 1.780 ;
      RECT 10.415 1.580 11.665 1.780 ;
      RECT 12.335 1.580 13.585 1.780 ;
      RECT 6.575 2.420 7.825 2.620 ;
      RECT 3.215 2.840 4.465 3.040 ;
      RECT 0.815 3.680 3.025 3.880 ;
      RECT 6.575 3.680 7.825 3.880 ;
  END
END ifsi_x1

END LIBRARY
