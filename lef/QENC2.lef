VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO QENC2
  CLASS BLOCK ;
  ORIGIN 0.000 0.000 ;
  FOREIGN QENC2 0.000 0.000 ;
  SIZE 80.000 BY 100.000 ;
  SYMMETRY X Y ;
  PIN B0
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 56.010 99.210 56.390 100.000 ;
    END
  END B0
  PIN B1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 24.210 99.210 24.590 100.000 ;
    END
  END B1
  PIN IREF
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 78.250 17.800 78.550 18.400 ;
    END
  END IREF
  PIN IREF0
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 0.000 18.250 80.000 18.550 ;
    END
  END IREF0
  PIN IREF1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 0.000 18.850 80.000 19.150 ;
    END
  END IREF1
  PIN IREF10
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 0.000 24.250 80.000 24.550 ;
    END
  END IREF10
  PIN IREF11
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 0.000 24.850 80.000 25.150 ;
    END
  END IREF11
  PIN IREF12
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 0.000 25.450 80.000 25.750 ;
    END
  END IREF12
  PIN IREF13
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 0.000 26.050 80.000 26.350 ;
    END
  END IREF13
  PIN IREF14
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 0.000 26.650 80.000 26.950 ;
    END
  END IREF14
  PIN IREF15
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 0.000 27.250 80.000 27.550 ;
    END
  END IREF15
  PIN IREF2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 0.000 19.450 80.000 19.750 ;
    END
  END IREF2
  PIN IREF3
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 0.000 20.050 80.000 20.350 ;
    END
  END IREF3
  PIN IREF4
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 0.000 20.650 80.000 20.950 ;
    END
  END IREF4
  PIN IREF5
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 0.000 21.250 80.000 21.550 ;
    END
  END IREF5
  PIN IREF6
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 0.000 21.850 80.000 22.150 ;
    END
  END IREF6
  PIN IREF7
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 0.000 22.450 80.000 22.750 ;
    END
  END IREF7
  PIN IREF8
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 0.000 23.050 80.000 23.350 ;
    END
  END IREF8
  PIN IREF9
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 0.000 23.650 80.000 23.950 ;
    END
  END IREF9
  PIN OUT
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 30.490 0.000 46.490 1.000 ;
    END
  END OUT
  PIN VCC
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER TopMetal2 ;
        RECT 0.000 41.000 80.000 69.000 ;
    END
  END VCC
  PIN VEE
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER TopMetal1 ;
        RECT 0.000 1.000 80.000 15.000 ;
    END
  END VEE
  PIN VR05
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 0.000 28.200 80.000 30.200 ;
    END
  END VR05
  PIN VR15
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 0.000 30.800 80.000 32.800 ;
    END
  END VR15
  PIN VR25
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 0.000 33.400 80.000 35.400 ;
    END
  END VR25
  OBS
    LAYER Metal1 ;
      RECT 0.000 24.000 32.000 28.000 ;
      RECT 0.000 32.000 36.000 36.000 ;
      RECT 0.000 36.000 20.000 44.000 ;
      RECT 0.000 44.000 28.000 60.000 ;
      RECT 0.000 60.000 76.000 64.000 ;
      RECT 0.000 72.000 20.000 76.000 ;
      RECT 0.000 80.000 20.000 84.000 ;
      RECT 4.000 28.000 12.000 32.000 ;
      RECT 4.000 68.000 8.000 72.000 ;
      RECT 4.000 76.000 28.000 80.000 ;
      RECT 16.000 28.000 20.000 32.000 ;
      RECT 20.000 0.000 56.000 8.000 ;
      RECT 20.000 68.000 28.000 76.000 ;
      RECT 24.000 8.000 36.000 12.000 ;
      RECT 24.000 28.000 48.000 32.000 ;
      RECT 24.000 36.000 64.000 44.000 ;
      RECT 32.000 44.000 64.000 60.000 ;
      RECT 32.000 64.000 68.000 68.000 ;
      RECT 32.000 68.000 64.000 72.000 ;
      RECT 36.000 24.000 68.000 28.000 ;
      RECT 40.000 32.000 76.000 36.000 ;
      RECT 56.000 28.000 72.000 32.000 ;
      RECT 60.000 0.000 72.000 4.000 ;
      RECT 60.000 12.000 72.000 16.000 ;
      RECT 64.000 44.000 80.000 52.000 ;
      RECT 68.000 64.000 72.000 72.000 ;
    LAYER Metal2 ;
      RECT 0.000 16.000 4.000 24.000 ;
      RECT 0.000 24.000 60.000 28.000 ;
      RECT 0.000 28.000 48.000 32.000 ;
      RECT 0.000 32.000 52.000 56.000 ;
      RECT 0.000 56.000 36.000 60.000 ;
      RECT 0.000 60.000 60.000 64.000 ;
      RECT 0.000 64.000 8.000 72.000 ;
      RECT 0.000 72.000 16.000 76.000 ;
      RECT 0.000 76.000 12.000 80.000 ;
      RECT 0.000 80.000 20.000 84.000 ;
      RECT 16.000 64.000 24.000 80.000 ;
      RECT 20.000 0.000 24.000 4.000 ;
      RECT 20.000 4.000 28.000 12.000 ;
      RECT 20.000 12.000 24.000 24.000 ;
      RECT 24.000 64.000 24.590 99.210 ;
      RECT 24.000 99.210 24.210 100.000 ;
      RECT 24.590 64.000 28.000 100.000 ;
      RECT 28.000 0.000 30.490 1.000 ;
      RECT 28.000 1.000 32.000 12.000 ;
      RECT 32.000 1.000 36.000 24.000 ;
      RECT 32.000 64.000 56.000 72.000 ;
      RECT 36.000 1.000 46.490 4.000 ;
      RECT 36.000 4.000 56.000 8.000 ;
      RECT 40.000 56.000 48.000 60.000 ;
      RECT 46.490 0.000 72.000 4.000 ;
      RECT 52.000 28.000 60.000 56.000 ;
      RECT 52.000 56.000 56.000 60.000 ;
      RECT 56.000 64.000 56.390 99.210 ;
      RECT 56.000 99.210 56.010 100.000 ;
      RECT 56.390 64.000 60.000 100.000 ;
      RECT 60.000 12.000 72.000 16.000 ;
      RECT 60.000 24.000 64.000 76.000 ;
      RECT 64.000 16.000 68.000 76.000 ;
      RECT 68.000 28.000 72.000 64.000 ;
      RECT 68.000 68.000 72.000 72.000 ;
      RECT 72.000 32.000 76.000 64.000 ;
      RECT 76.000 24.000 80.000 28.000 ;
      RECT 76.000 44.000 80.000 52.000 ;
    LAYER Metal3 ;
      RECT 0.000 16.000 8.000 20.000 ;
      RECT 0.000 36.000 76.000 40.000 ;
      RECT 0.000 56.000 76.000 64.000 ;
      RECT 4.000 28.000 60.000 32.000 ;
      RECT 4.000 40.000 68.000 44.000 ;
      RECT 4.000 44.000 8.000 48.000 ;
      RECT 4.000 48.000 20.000 52.000 ;
      RECT 4.000 68.000 40.000 72.000 ;
      RECT 4.000 72.000 68.000 76.000 ;
      RECT 8.000 24.000 76.000 28.000 ;
      RECT 8.000 32.000 72.000 36.000 ;
      RECT 12.000 52.000 16.000 56.000 ;
      RECT 16.000 44.000 48.000 48.000 ;
      RECT 20.000 4.000 56.000 12.000 ;
      RECT 24.000 48.000 28.000 52.000 ;
      RECT 24.000 64.000 48.000 68.000 ;
      RECT 24.000 76.000 40.000 80.000 ;
      RECT 28.000 0.000 72.000 4.000 ;
      RECT 32.000 12.000 40.000 16.000 ;
      RECT 32.000 48.000 36.000 52.000 ;
      RECT 36.000 16.000 40.000 24.000 ;
      RECT 40.000 48.000 52.000 52.000 ;
      RECT 52.000 16.000 68.000 20.000 ;
      RECT 60.000 12.000 72.000 16.000 ;
      RECT 60.000 44.000 72.000 48.000 ;
      RECT 60.000 52.000 68.000 56.000 ;
      RECT 60.000 68.000 64.000 72.000 ;
      RECT 64.000 28.000 68.000 32.000 ;
      RECT 68.000 48.000 76.000 52.000 ;
      RECT 68.000 68.000 72.000 72.000 ;
      RECT 76.000 16.000 80.000 17.800 ;
      RECT 76.000 17.800 78.250 18.400 ;
      RECT 76.000 18.400 78.550 32.000 ;
      RECT 78.550 17.800 80.000 32.000 ;
    LAYER Metal4 ;
      RECT 0.000 16.000 8.000 18.250 ;
      RECT 0.000 18.550 8.000 18.850 ;
      RECT 0.000 19.150 8.000 19.450 ;
      RECT 0.000 19.750 8.000 20.000 ;
      RECT 4.000 36.000 32.000 40.000 ;
      RECT 4.000 40.000 36.000 64.000 ;
      RECT 8.000 32.800 12.000 33.400 ;
      RECT 8.000 35.400 12.000 36.000 ;
      RECT 8.000 68.000 28.000 76.000 ;
      RECT 12.000 12.000 16.000 16.000 ;
      RECT 12.000 64.000 28.000 68.000 ;
      RECT 16.000 32.800 24.000 33.400 ;
      RECT 16.000 35.400 24.000 36.000 ;
      RECT 24.000 8.000 36.000 12.000 ;
      RECT 36.000 12.000 40.000 18.250 ;
      RECT 36.000 18.550 40.000 18.850 ;
      RECT 36.000 19.150 40.000 19.450 ;
      RECT 36.000 19.750 40.000 20.000 ;
      RECT 36.000 32.800 44.000 33.400 ;
      RECT 36.000 35.400 40.000 80.000 ;
      RECT 40.000 35.400 44.000 76.000 ;
      RECT 48.000 48.000 52.000 64.000 ;
      RECT 52.000 8.000 56.000 18.250 ;
      RECT 52.000 18.550 56.000 18.850 ;
      RECT 52.000 19.150 56.000 19.450 ;
      RECT 52.000 19.750 56.000 20.000 ;
      RECT 52.000 40.000 56.000 64.000 ;
      RECT 56.000 12.000 72.000 16.000 ;
      RECT 60.000 68.000 64.000 72.000 ;
      RECT 68.000 68.000 72.000 72.000 ;
    LAYER Metal5 ;
      RECT 0.000 16.000 76.000 20.000 ;
      RECT 4.000 20.000 24.000 40.000 ;
      RECT 4.000 64.000 12.000 72.000 ;
      RECT 12.000 12.000 16.000 16.000 ;
      RECT 12.000 60.000 16.000 64.000 ;
      RECT 20.000 64.000 24.000 72.000 ;
      RECT 24.000 8.000 36.000 12.000 ;
      RECT 24.000 12.000 40.000 16.000 ;
      RECT 24.000 20.000 36.000 44.000 ;
      RECT 40.000 20.000 76.000 40.000 ;
      RECT 56.000 12.000 72.000 16.000 ;
      RECT 60.000 64.000 64.000 72.000 ;
      RECT 68.000 64.000 72.000 72.000 ;
    LAYER TopMetal1 ;
      RECT 0.000 16.000 24.000 20.000 ;
      RECT 0.000 40.000 80.000 72.000 ;
      RECT 4.000 20.000 24.000 40.000 ;
      RECT 36.000 16.000 72.000 20.000 ;
      RECT 40.000 20.000 72.000 40.000 ;
    LAYER TopMetal2 ;
      RECT 0.000 16.000 12.000 20.000 ;
      RECT 36.000 16.000 48.000 20.000 ;
  END
END QENC2

END LIBRARY
