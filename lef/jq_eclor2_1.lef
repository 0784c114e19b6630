VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO jq_eclor2_1
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  FOREIGN jq_eclor2_1 0.000 0.000 ;
  SIZE 53.760 BY 11.340 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 18.055 2.300 18.495 4.635 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 25.705 2.300 26.145 4.635 ;
    END
  END B
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 52.680 6.430 53.480 9.980 ;
    END
  END X
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.280 6.430 1.080 9.980 ;
    END
  END Y
  PIN VR05
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal5 ;
        RECT 0.000 1.740 53.760 2.040 ;
        RECT 0.000 5.520 53.760 5.820 ;
        RECT 0.000 9.300 53.760 9.600 ;
    END
  END VR05
  PIN VCC
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal5 ;
        RECT 0.000 2.280 53.760 3.320 ;
        RECT 0.000 4.240 53.760 5.280 ;
        RECT 0.000 9.840 53.760 10.880 ;
    END
  END VCC
  PIN VEE
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal5 ;
        RECT 0.000 0.460 53.760 1.500 ;
        RECT 0.000 6.060 53.760 7.100 ;
        RECT 0.000 8.020 53.760 9.060 ;
    END
  END VEE
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 53.760 4.000 ;
        RECT 0.000 11.120 53.760 11.560 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 53.760 0.220 ;
        RECT 0.000 7.340 53.760 7.780 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.280 9.980 1.080 10.740 ;
      RECT 2.925 4.400 6.725 4.640 ;
      RECT 2.975 6.680 6.675 7.120 ;
      RECT 3.550 4.875 4.250 6.430 ;
      RECT 4.940 0.770 5.240 1.730 ;
      RECT 5.400 4.875 6.100 6.430 ;
      RECT 8.300 0.770 8.600 1.730 ;
      RECT 9.400 0.770 9.660 1.730 ;
      RECT 10.575 4.400 12.525 4.640 ;
      RECT 10.625 6.670 12.475 6.910 ;
      RECT 11.130 0.770 11.390 1.730 ;
      RECT 11.200 4.875 11.900 6.430 ;
      RECT 14.260 0.770 15.040 1.730 ;
      RECT 16.375 4.400 20.175 4.640 ;
      RECT 16.425 6.680 20.125 7.120 ;
      RECT 17.000 4.875 17.700 6.430 ;
      RECT 18.850 4.875 19.550 6.430 ;
      RECT 22.240 9.980 23.040 10.740 ;
      RECT 24.025 4.400 27.825 4.640 ;
      RECT 24.075 6.680 27.775 7.120 ;
      RECT 24.650 4.875 25.350 6.430 ;
      RECT 26.500 4.875 27.200 6.430 ;
      RECT 29.300 0.770 29.600 1.730 ;
      RECT 30.200 0.770 30.760 1.230 ;
      RECT 30.500 9.980 31.540 10.740 ;
      RECT 31.675 4.400 37.325 4.640 ;
      RECT 31.725 6.680 37.275 7.120 ;
      RECT 32.300 4.875 33.000 6.430 ;
      RECT 34.150 4.875 34.850 6.430 ;
      RECT 36.000 4.875 36.700 6.430 ;
      RECT 41.175 4.400 43.125 4.640 ;
      RECT 41.225 6.670 43.075 6.910 ;
      RECT 41.800 4.875 42.500 6.430 ;
      RECT 42.860 0.770 43.120 1.230 ;
      RECT 45.000 0.770 45.300 1.730 ;
      RECT 46.975 4.400 50.775 4.640 ;
      RECT 47.025 6.680 50.725 7.120 ;
      RECT 47.600 4.875 48.300 6.430 ;
      RECT 48.360 0.770 48.660 1.730 ;
      RECT 49.450 4.875 50.150 6.430 ;
      RECT 52.680 9.980 53.480 10.740 ;
    LAYER Metal2 ;
      RECT 0.280 4.875 6.675 6.430 ;
      RECT 0.280 9.980 1.080 10.740 ;
      RECT 4.400 6.680 5.440 7.120 ;
      RECT 4.940 0.770 5.240 1.730 ;
      RECT 5.625 4.395 8.160 4.635 ;
      RECT 8.160 0.770 8.600 6.670 ;
      RECT 8.160 6.670 12.475 7.120 ;
      RECT 9.250 0.770 9.810 3.240 ;
      RECT 10.575 4.395 12.525 4.635 ;
      RECT 10.625 4.875 12.750 6.430 ;
      RECT 11.130 0.770 11.390 4.395 ;
      RECT 12.750 4.875 13.250 7.120 ;
      RECT 13.250 6.680 27.775 7.120 ;
      RECT 14.260 0.770 15.040 1.450 ;
      RECT 16.425 4.875 37.275 6.430 ;
      RECT 17.755 4.395 18.055 4.635 ;
      RECT 18.495 4.395 18.795 4.635 ;
      RECT 22.240 8.100 23.040 10.740 ;
      RECT 25.405 4.395 25.705 4.635 ;
      RECT 26.145 4.395 26.445 4.635 ;
      RECT 29.300 0.770 29.740 4.875 ;
      RECT 30.200 0.770 30.760 1.230 ;
      RECT 30.500 9.980 31.540 10.740 ;
      RECT 31.725 6.680 40.350 7.120 ;
      RECT 33.750 1.740 34.550 2.040 ;
      RECT 33.750 4.395 34.550 4.635 ;
      RECT 34.000 2.040 34.300 4.395 ;
      RECT 40.350 4.875 40.850 7.120 ;
      RECT 40.850 4.875 43.075 6.430 ;
      RECT 41.175 4.395 43.125 4.635 ;
      RECT 41.225 6.670 45.440 7.120 ;
      RECT 42.860 0.770 43.120 4.395 ;
      RECT 45.000 0.770 45.440 6.670 ;
      RECT 45.440 4.395 48.075 4.635 ;
      RECT 47.025 4.875 53.480 6.430 ;
      RECT 48.000 6.680 49.040 7.120 ;
      RECT 48.360 0.770 48.660 1.730 ;
      RECT 52.680 9.980 53.480 10.740 ;
    LAYER Metal3 ;
      RECT 4.400 6.680 5.440 7.120 ;
      RECT 4.940 0.770 5.240 1.730 ;
      RECT 9.250 2.360 9.810 3.240 ;
      RECT 10.575 4.200 43.125 4.650 ;
      RECT 14.260 0.770 15.040 1.450 ;
      RECT 22.240 8.100 23.040 9.000 ;
      RECT 30.200 0.770 30.760 1.230 ;
      RECT 30.500 9.980 31.540 10.740 ;
      RECT 33.750 1.740 34.550 2.040 ;
      RECT 48.000 6.680 49.040 7.120 ;
      RECT 48.360 0.770 48.660 1.730 ;
    LAYER Metal4 ;
      RECT 4.400 0.770 5.440 10.880 ;
      RECT 9.250 2.360 9.810 3.240 ;
      RECT 14.260 0.770 15.040 1.450 ;
      RECT 22.240 8.100 23.040 9.000 ;
      RECT 30.200 0.770 30.500 1.230 ;
      RECT 30.500 0.460 31.540 10.740 ;
      RECT 34.000 1.740 34.300 9.600 ;
      RECT 48.000 0.770 49.040 10.880 ;
  END
END jq_eclor2_1

END LIBRARY
