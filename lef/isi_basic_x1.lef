VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO isi_basic_x1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN isi_basic_x1 0 0 ;
  SIZE 17.280 BY 5.880 ;
  SYMMETRY X Y ;
  SITE idle_hv ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 7.600 1.535 8.000 2.245 ;
        RECT 7.600 2.245 7.760 2.860 ;
        RECT 7.550 2.860 7.810 3.020 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.120 1.535 1.520 2.245 ;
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
        RECT 3.280 5.090 3.440 5.640 ;
        RECT 14.800 5.150 14.960 5.640 ;
        RECT 10.960 5.200 11.120 5.640 ;
        RECT 0.000 5.640 17.280 6.120 ;
    END
  END VDD
  PIN VINT
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 0.640 17.280 1.040 ;
    END
  END VINT
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.240 17.280 0.240 ;
        RECT 0.400 0.240 0.560 2.090 ;
        RECT 1.840 0.240 2.000 1.600 ;
        RECT 12.880 0.240 13.040 1.700 ;
        RECT 1.840 1.600 2.480 1.760 ;
        RECT 2.320 1.760 2.480 2.860 ;
        RECT 4.240 1.810 4.400 2.440 ;
        RECT 6.160 1.810 6.320 2.440 ;
        RECT 3.760 2.440 4.400 2.600 ;
        RECT 5.680 2.440 6.320 2.600 ;
        RECT 3.760 2.600 3.920 2.860 ;
        RECT 5.680 2.600 5.840 2.860 ;
        RECT 2.320 2.860 5.840 3.020 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 11.920 0.465 12.080 2.020 ;
      RECT 13.840 0.465 14.000 1.600 ;
      RECT 14.800 0.545 14.960 1.600 ;
      RECT 15.760 0.545 15.920 2.020 ;
      RECT 16.720 0.545 16.880 1.600 ;
      RECT 1.335 0.555 1.545 0.985 ;
      RECT 2.295 0.555 2.505 0.985 ;
      RECT 4.215 0.555 4.425 0.985 ;
      RECT 6.135 0.555 6.345 0.985 ;
      RECT 8.055 0.555 8.265 0.985 ;
      RECT 9.975 0.555 10.185 0.760 ;
      RECT 3.280 0.630 3.440 1.180 ;
      RECT 5.200 0.630 5.360 1.180 ;
      RECT 7.120 0.630 7.280 1.180 ;
      RECT 9.040 0.630 9.200 1.535 ;
      RECT 10.960 0.630 11.120 1.600 ;
      RECT 9.520 0.760 10.185 0.920 ;
      RECT 9.520 0.920 9.680 3.280 ;
      RECT 9.975 0.920 10.185 0.985 ;
      RECT 3.280 1.180 7.280 1.340 ;
      RECT 3.280 1.340 3.440 2.410 ;
      RECT 5.200 1.340 5.360 2.410 ;
      RECT 7.120 1.340 7.280 3.280 ;
      RECT 9.015 1.535 9.225 1.600 ;
      RECT 9.975 1.535 10.185 1.600 ;
      RECT 15.255 1.535 15.465 1.600 ;
      RECT 16.215 1.535 16.425 1.600 ;
      RECT 8.560 1.600 9.225 1.760 ;
      RECT 9.975 1.600 11.120 1.760 ;
      RECT 13.360 1.600 14.000 1.760 ;
      RECT 14.800 1.600 15.465 1.760 ;
      RECT 16.215 1.600 16.880 1.760 ;
      RECT 8.560 1.760 8.720 2.440 ;
      RECT 9.015 1.760 9.225 1.825 ;
      RECT 9.975 1.760 10.185 1.825 ;
      RECT 10.960 1.760 11.120 2.375 ;
      RECT 13.360 1.760 13.520 2.020 ;
      RECT 14.800 1.760 14.960 2.020 ;
      RECT 15.255 1.760 15.465 1.825 ;
      RECT 16.215 1.760 16.425 1.825 ;
      RECT 16.720 1.760 16.880 2.165 ;
      RECT 11.440 2.020 13.520 2.180 ;
      RECT 13.840 2.020 14.960 2.180 ;
      RECT 15.760 2.020 16.400 2.180 ;
      RECT 11.440 2.180 11.600 2.860 ;
      RECT 13.840 2.180 14.000 2.860 ;
      RECT 15.760 2.180 15.920 2.860 ;
      RECT 16.240 2.180 16.400 2.440 ;
      RECT 10.935 2.375 11.145 2.665 ;
      RECT 11.895 2.375 12.105 2.665 ;
      RECT 8.080 2.440 8.720 2.600 ;
      RECT 16.240 2.440 16.880 2.600 ;
      RECT 8.080 2.600 8.240 3.280 ;
      RECT 16.720 2.600 16.880 3.700 ;
      RECT 11.920 2.665 12.080 2.860 ;
      RECT 1.790 2.860 2.050 3.020 ;
      RECT 10.960 2.860 11.650 3.020 ;
      RECT 11.920 2.860 14.000 3.020 ;
      RECT 14.270 2.860 15.920 3.020 ;
      RECT 16.190 2.860 16.450 3.020 ;
      RECT 1.840 3.020 2.000 4.120 ;
      RECT 10.960 3.020 11.120 4.120 ;
      RECT 16.240 3.020 16.400 3.280 ;
      RECT 10.455 3.215 10.665 3.280 ;
      RECT 11.415 3.215 11.625 3.280 ;
      RECT 7.120 3.280 8.240 3.440 ;
      RECT 9.520 3.280 10.665 3.440 ;
      RECT 11.415 3.280 13.040 3.440 ;
      RECT 15.280 3.280 16.400 3.440 ;
      RECT 10.455 3.440 10.665 3.505 ;
      RECT 11.415 3.440 11.625 3.505 ;
      RECT 12.880 3.440 13.040 3.700 ;
      RECT 15.280 3.440 15.440 3.700 ;
      RECT 12.880 3.700 15.440 3.860 ;
      RECT 15.760 3.700 16.880 3.860 ;
      RECT 15.760 3.860 15.920 4.120 ;
      RECT 1.840 4.120 11.120 4.280 ;
      RECT 11.920 4.120 15.920 4.280 ;
      RECT 10.960 4.280 11.120 4.540 ;
      RECT 11.920 4.280 12.080 5.460 ;
      RECT 10.960 4.540 11.600 4.700 ;
      RECT 11.440 4.700 11.600 4.895 ;
      RECT 13.840 4.845 14.000 4.960 ;
      RECT 11.415 4.895 11.625 5.185 ;
      RECT 12.375 4.895 12.585 4.960 ;
      RECT 12.375 4.960 14.000 5.120 ;
      RECT 12.375 5.120 12.585 5.185 ;
      RECT 13.840 5.120 14.000 5.410 ;
    LAYER Metal2 ;
      RECT 8.975 1.580 10.225 1.780 ;
      RECT 15.215 1.580 16.465 1.780 ;
      RECT 10.895 2.420 12.145 2.620 ;
      RECT 10.415 3.260 11.665 3.460 ;
      RECT 11.375 4.940 12.625 5.140 ;
  END
END isi_basic_x1

END LIBRARY
