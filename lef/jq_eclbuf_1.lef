VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO jq_eclbuf_1
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  FOREIGN jq_eclbuf_1 0.000 0.000 ;
  SIZE 36.960 BY 11.340 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 10.405 2.300 10.845 4.635 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 35.380 6.430 36.180 9.980 ;
    END
  END X
  PIN VR05
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal5 ;
        RECT 0.000 1.740 36.960 2.040 ;
        RECT 0.000 5.520 36.960 5.820 ;
        RECT 0.000 9.300 36.960 9.600 ;
    END
  END VR05
  PIN VCC
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal5 ;
        RECT 0.000 2.280 36.960 3.320 ;
        RECT 0.000 4.240 36.960 5.280 ;
        RECT 0.000 9.840 36.960 10.880 ;
    END
  END VCC
  PIN VEE
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal5 ;
        RECT 0.000 0.460 36.960 1.500 ;
        RECT 0.000 6.060 36.960 7.100 ;
        RECT 0.000 8.020 36.960 9.060 ;
    END
  END VEE
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 36.960 4.000 ;
        RECT 0.000 11.120 36.960 11.560 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 36.960 0.220 ;
        RECT 0.000 7.340 36.960 7.780 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.600 9.980 0.860 10.440 ;
      RECT 0.700 0.770 1.480 1.730 ;
      RECT 2.925 4.400 4.875 4.640 ;
      RECT 2.975 6.670 4.825 6.910 ;
      RECT 3.550 4.875 4.250 6.430 ;
      RECT 8.725 4.400 12.525 4.640 ;
      RECT 8.775 6.680 12.475 7.120 ;
      RECT 9.350 4.875 10.050 6.430 ;
      RECT 11.200 4.875 11.900 6.430 ;
      RECT 12.960 9.980 14.220 10.740 ;
      RECT 15.740 0.770 16.040 1.730 ;
      RECT 16.375 4.400 20.175 4.640 ;
      RECT 16.425 6.680 20.125 7.120 ;
      RECT 17.000 4.875 17.700 6.430 ;
      RECT 18.850 4.875 19.550 6.430 ;
      RECT 24.025 4.400 25.975 4.640 ;
      RECT 24.075 6.670 25.925 6.910 ;
      RECT 24.500 0.770 24.760 1.730 ;
      RECT 24.650 4.875 25.350 6.430 ;
      RECT 26.230 0.770 26.490 1.730 ;
      RECT 27.580 0.770 27.880 1.730 ;
      RECT 29.825 4.400 33.625 4.640 ;
      RECT 29.875 6.680 33.575 7.120 ;
      RECT 30.450 4.875 31.150 6.430 ;
      RECT 30.940 0.770 31.240 1.730 ;
      RECT 32.300 4.875 33.000 6.430 ;
      RECT 35.380 9.980 36.180 10.740 ;
    LAYER Metal2 ;
      RECT 0.600 4.200 0.860 10.440 ;
      RECT 0.700 0.770 1.480 1.450 ;
      RECT 2.925 4.395 4.875 4.635 ;
      RECT 2.975 4.875 5.055 6.430 ;
      RECT 3.380 6.670 4.420 6.910 ;
      RECT 5.055 4.875 5.605 7.120 ;
      RECT 5.605 6.680 12.475 7.120 ;
      RECT 8.775 4.875 20.125 6.430 ;
      RECT 10.105 4.395 10.405 4.635 ;
      RECT 10.845 4.395 11.145 4.635 ;
      RECT 13.060 9.980 14.100 10.740 ;
      RECT 15.740 0.770 16.180 4.875 ;
      RECT 16.425 6.680 23.200 7.120 ;
      RECT 17.900 1.740 18.700 2.040 ;
      RECT 17.900 4.395 18.700 4.635 ;
      RECT 18.150 2.040 18.450 4.395 ;
      RECT 23.200 4.875 23.700 7.120 ;
      RECT 23.700 4.875 25.925 6.430 ;
      RECT 24.025 4.395 25.975 4.635 ;
      RECT 24.075 6.670 28.020 7.120 ;
      RECT 24.500 0.770 24.760 4.395 ;
      RECT 26.080 0.770 26.640 3.240 ;
      RECT 27.580 0.770 28.020 6.670 ;
      RECT 28.020 4.395 30.925 4.635 ;
      RECT 29.875 4.875 36.180 6.430 ;
      RECT 30.300 6.680 31.340 7.120 ;
      RECT 30.940 0.770 31.240 1.730 ;
      RECT 35.380 9.980 36.180 10.740 ;
    LAYER Metal3 ;
      RECT 0.600 4.200 25.975 4.650 ;
      RECT 0.700 0.770 1.480 1.450 ;
      RECT 3.380 6.670 4.420 6.910 ;
      RECT 13.060 9.980 14.100 10.740 ;
      RECT 17.900 1.740 18.700 2.040 ;
      RECT 26.080 2.360 26.640 3.240 ;
      RECT 30.300 6.680 31.340 7.120 ;
      RECT 30.940 0.770 31.240 1.730 ;
    LAYER Metal4 ;
      RECT 0.700 0.770 1.480 1.450 ;
      RECT 3.380 2.280 4.420 10.880 ;
      RECT 13.060 0.460 14.100 10.740 ;
      RECT 18.150 1.740 18.450 9.600 ;
      RECT 26.080 2.360 26.640 3.240 ;
      RECT 30.300 0.770 31.340 10.880 ;
  END
END jq_eclbuf_1

END LIBRARY
