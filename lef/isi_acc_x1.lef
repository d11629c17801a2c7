VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO isi_acc_x1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN isi_acc_x1 0 0 ;
  SIZE 21.120 BY 5.880 ;
  SYMMETRY X Y ;
  SITE idle_hv ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 11.440 1.535 11.840 2.245 ;
        RECT 11.440 2.245 11.600 2.860 ;
        RECT 11.390 2.860 11.650 3.020 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.400 0.555 0.560 1.535 ;
        RECT 0.160 1.535 0.560 2.245 ;
        RECT 0.400 2.245 0.560 5.460 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 1.360 3.500 1.520 5.640 ;
        RECT 6.160 5.090 6.320 5.640 ;
        RECT 4.240 5.150 4.400 5.640 ;
        RECT 0.000 5.640 21.120 6.120 ;
    END
  END VDD
  PIN VINT
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 0.640 21.120 1.040 ;
    END
  END VINT
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.240 21.120 0.240 ;
        RECT 1.360 0.240 1.520 1.700 ;
        RECT 3.280 0.240 3.440 1.700 ;
        RECT 7.600 0.240 7.760 1.180 ;
        RECT 9.520 0.240 9.680 1.180 ;
        RECT 7.120 1.180 7.760 1.340 ;
        RECT 9.040 1.180 9.680 1.340 ;
        RECT 7.120 1.340 7.280 2.410 ;
        RECT 9.040 1.340 9.200 2.440 ;
        RECT 10.960 1.810 11.120 2.440 ;
        RECT 9.040 2.440 9.680 2.600 ;
        RECT 10.480 2.440 11.120 2.600 ;
        RECT 9.520 2.600 9.680 2.860 ;
        RECT 10.480 2.600 10.640 2.860 ;
        RECT 9.520 2.860 10.640 3.020 ;
        RECT 11.920 2.860 14.530 3.020 ;
        RECT 10.480 3.020 10.640 3.280 ;
        RECT 11.920 3.020 12.080 3.280 ;
        RECT 10.480 3.280 12.080 3.440 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 18.640 0.430 18.800 0.760 ;
      RECT 2.320 0.465 2.480 1.600 ;
      RECT 14.800 0.545 14.960 1.180 ;
      RECT 15.760 0.545 15.920 3.700 ;
      RECT 16.720 0.545 16.880 1.600 ;
      RECT 17.680 0.545 17.840 0.760 ;
      RECT 19.600 0.545 19.760 0.760 ;
      RECT 20.560 0.545 20.720 2.020 ;
      RECT 4.215 0.555 4.425 0.985 ;
      RECT 5.175 0.555 5.385 0.985 ;
      RECT 7.095 0.555 7.305 0.985 ;
      RECT 9.015 0.555 9.225 0.985 ;
      RECT 10.935 0.555 11.145 0.985 ;
      RECT 12.855 0.555 13.065 0.985 ;
      RECT 6.160 0.630 6.320 2.020 ;
      RECT 8.080 0.630 8.240 1.600 ;
      RECT 10.000 0.630 10.160 1.180 ;
      RECT 11.920 0.630 12.080 1.180 ;
      RECT 13.840 0.630 14.000 1.180 ;
      RECT 17.680 0.760 19.760 0.920 ;
      RECT 17.680 0.920 17.840 2.165 ;
      RECT 18.640 0.920 18.800 1.710 ;
      RECT 19.600 0.920 19.760 2.165 ;
      RECT 12.880 0.985 13.040 1.600 ;
      RECT 10.000 1.180 12.560 1.340 ;
      RECT 13.840 1.180 14.960 1.340 ;
      RECT 10.000 1.340 10.160 1.600 ;
      RECT 12.400 1.340 12.560 2.440 ;
      RECT 14.800 1.340 14.960 1.600 ;
      RECT 8.535 1.535 8.745 1.600 ;
      RECT 9.495 1.535 9.705 1.600 ;
      RECT 15.255 1.535 15.465 1.600 ;
      RECT 16.215 1.535 16.425 1.600 ;
      RECT 1.840 1.600 2.480 1.760 ;
      RECT 8.080 1.600 8.745 1.760 ;
      RECT 9.495 1.600 10.160 1.760 ;
      RECT 12.880 1.600 14.000 1.760 ;
      RECT 14.800 1.600 15.465 1.760 ;
      RECT 16.215 1.600 16.880 1.760 ;
      RECT 1.840 1.760 2.000 2.020 ;
      RECT 8.080 1.760 8.240 2.440 ;
      RECT 8.535 1.760 8.745 1.825 ;
      RECT 9.495 1.760 9.705 1.825 ;
      RECT 10.000 1.760 10.160 2.410 ;
      RECT 13.840 1.760 14.000 2.440 ;
      RECT 14.800 1.760 14.960 2.020 ;
      RECT 15.255 1.760 15.465 1.825 ;
      RECT 16.215 1.760 16.425 1.825 ;
      RECT 16.720 1.760 16.880 2.440 ;
      RECT 13.335 1.955 13.545 2.245 ;
      RECT 14.295 1.955 14.505 2.020 ;
      RECT 0.880 2.020 2.000 2.180 ;
      RECT 2.800 2.020 6.320 2.180 ;
      RECT 14.295 2.020 14.960 2.180 ;
      RECT 20.080 2.020 20.720 2.180 ;
      RECT 0.880 2.180 1.040 2.860 ;
      RECT 2.800 2.180 2.960 2.860 ;
      RECT 6.160 2.180 6.320 2.860 ;
      RECT 14.295 2.180 14.505 2.245 ;
      RECT 20.080 2.180 20.240 2.440 ;
      RECT 13.360 2.245 13.520 2.440 ;
      RECT 3.760 2.440 5.360 2.600 ;
      RECT 7.600 2.440 8.240 2.600 ;
      RECT 12.400 2.440 13.520 2.600 ;
      RECT 13.840 2.440 14.960 2.600 ;
      RECT 16.720 2.440 20.240 2.600 ;
      RECT 3.760 2.600 3.920 2.860 ;
      RECT 5.200 2.600 5.360 4.540 ;
      RECT 7.600 2.600 7.760 2.860 ;
      RECT 14.800 2.600 14.960 2.860 ;
      RECT 0.830 2.860 2.000 3.020 ;
      RECT 2.750 2.860 3.010 3.020 ;
      RECT 3.710 2.860 3.970 3.020 ;
      RECT 4.240 2.860 4.930 3.020 ;
      RECT 6.160 2.860 7.760 3.020 ;
      RECT 14.800 2.860 15.490 3.020 ;
      RECT 16.240 2.860 18.370 3.020 ;
      RECT 19.600 2.860 20.290 3.020 ;
      RECT 1.840 3.020 2.000 4.540 ;
      RECT 4.240 3.020 4.400 3.700 ;
      RECT 15.280 3.020 15.440 3.215 ;
      RECT 16.240 3.020 16.400 4.120 ;
      RECT 19.600 3.020 19.760 3.280 ;
      RECT 15.255 3.215 15.465 3.505 ;
      RECT 16.695 3.215 16.905 3.505 ;
      RECT 19.120 3.280 19.760 3.440 ;
      RECT 19.120 3.440 19.280 3.700 ;
      RECT 16.720 3.505 16.880 4.120 ;
      RECT 3.760 3.700 4.400 3.860 ;
      RECT 13.840 3.700 15.920 3.860 ;
      RECT 18.640 3.700 19.280 3.860 ;
      RECT 3.760 3.860 3.920 4.120 ;
      RECT 13.840 3.860 14.000 4.540 ;
      RECT 18.640 3.860 18.800 4.120 ;
      RECT 14.800 4.040 14.960 4.120 ;
      RECT 3.280 4.120 3.920 4.280 ;
      RECT 14.800 4.120 16.400 4.280 ;
      RECT 16.720 4.120 18.800 4.280 ;
      RECT 3.280 4.280 3.440 4.540 ;
      RECT 14.800 4.280 14.960 5.320 ;
      RECT 1.840 4.540 3.440 4.700 ;
      RECT 5.200 4.540 14.000 4.700 ;
      RECT 3.280 4.700 3.440 5.410 ;
      RECT 5.200 4.700 5.360 5.460 ;
      RECT 13.840 4.700 14.000 5.320 ;
    LAYER Metal2 ;
      RECT 8.495 1.580 9.745 1.780 ;
      RECT 15.215 1.580 16.465 1.780 ;
      RECT 13.295 2.000 14.545 2.200 ;
      RECT 15.215 3.260 16.945 3.460 ;
  END
END isi_acc_x1

END LIBRARY
