VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO QDEC2
  CLASS BLOCK ;
  ORIGIN 0.000 0.000 ;
  FOREIGN QDEC2 0.000 0.000 ;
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
        RECT 78.250 47.800 78.550 48.400 ;
    END
  END IREF
  PIN IREF0
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 0.000 48.250 80.000 48.550 ;
    END
  END IREF0
  PIN IREF1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 0.000 48.850 80.000 49.150 ;
    END
  END IREF1
  PIN IREF10
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 0.000 54.250 80.000 54.550 ;
    END
  END IREF10
  PIN IREF11
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 0.000 54.850 80.000 55.150 ;
    END
  END IREF11
  PIN IREF12
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 0.000 55.450 80.000 55.750 ;
    END
  END IREF12
  PIN IREF13
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 0.000 56.050 80.000 56.350 ;
    END
  END IREF13
  PIN IREF14
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 0.000 56.650 80.000 56.950 ;
    END
  END IREF14
  PIN IREF15
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 0.000 57.250 80.000 57.550 ;
    END
  END IREF15
  PIN IREF2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 0.000 49.450 80.000 49.750 ;
    END
  END IREF2
  PIN IREF3
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 0.000 50.050 80.000 50.350 ;
    END
  END IREF3
  PIN IREF4
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 0.000 50.650 80.000 50.950 ;
    END
  END IREF4
  PIN IREF5
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 0.000 51.250 80.000 51.550 ;
    END
  END IREF5
  PIN IREF6
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 0.000 51.850 80.000 52.150 ;
    END
  END IREF6
  PIN IREF7
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 0.000 52.450 80.000 52.750 ;
    END
  END IREF7
  PIN IREF8
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 0.000 53.050 80.000 53.350 ;
    END
  END IREF8
  PIN IREF9
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 0.000 53.650 80.000 53.950 ;
    END
  END IREF9
  PIN Q
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 26.105 0.000 50.875 1.200 ;
    END
  END Q
  PIN VCC
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER TopMetal2 ;
        RECT 0.000 17.000 80.000 29.000 ;
        RECT 0.000 71.000 80.000 99.000 ;
    END
  END VCC
  PIN VEE
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER TopMetal1 ;
        RECT 0.000 1.000 80.000 13.000 ;
        RECT 0.000 31.000 80.000 45.000 ;
    END
  END VEE
  PIN VR05
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 0.000 58.200 80.000 60.200 ;
    END
  END VR05
  PIN VR15
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 0.000 60.800 80.000 62.800 ;
    END
  END VR15
  PIN VR25
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 0.000 63.400 80.000 65.400 ;
    END
  END VR25
  OBS
    LAYER Metal1 ;
      RECT 0.000 4.000 60.000 8.000 ;
      RECT 0.000 8.000 32.000 16.000 ;
      RECT 0.000 16.000 56.000 32.000 ;
      RECT 0.000 32.000 80.000 36.000 ;
      RECT 0.000 36.000 40.000 44.000 ;
      RECT 0.000 44.000 40.000 52.000 ;
      RECT 0.000 52.000 28.000 56.000 ;
      RECT 0.000 64.000 8.000 68.000 ;
      RECT 0.000 68.000 12.000 72.000 ;
      RECT 0.000 80.000 56.000 84.000 ;
      RECT 0.000 84.000 44.000 88.000 ;
      RECT 4.000 0.000 12.000 4.000 ;
      RECT 16.000 0.000 20.000 4.000 ;
      RECT 16.000 68.000 68.000 72.000 ;
      RECT 24.000 0.000 32.000 4.000 ;
      RECT 32.000 52.000 36.000 56.000 ;
      RECT 36.000 8.000 52.000 16.000 ;
      RECT 36.000 76.000 48.000 80.000 ;
      RECT 40.000 0.000 44.000 4.000 ;
      RECT 40.000 44.000 44.000 56.000 ;
      RECT 44.000 36.000 48.000 52.000 ;
      RECT 48.000 0.000 52.000 4.000 ;
      RECT 48.000 36.000 64.000 44.000 ;
      RECT 48.000 52.000 76.000 56.000 ;
      RECT 56.000 8.000 68.000 24.000 ;
      RECT 60.000 0.000 64.000 8.000 ;
      RECT 68.000 0.000 72.000 16.000 ;
      RECT 68.000 36.000 76.000 40.000 ;
      RECT 68.000 68.000 76.000 76.000 ;
    LAYER Metal2 ;
      RECT 0.000 4.000 68.000 8.000 ;
      RECT 0.000 12.000 32.000 16.000 ;
      RECT 0.000 16.000 36.000 28.000 ;
      RECT 0.000 28.000 60.000 32.000 ;
      RECT 0.000 32.000 52.000 36.000 ;
      RECT 0.000 36.000 12.000 40.000 ;
      RECT 0.000 40.000 64.000 44.000 ;
      RECT 0.000 44.000 8.000 48.000 ;
      RECT 0.000 48.000 60.000 52.000 ;
      RECT 0.000 52.000 68.000 56.000 ;
      RECT 0.000 56.000 60.000 64.000 ;
      RECT 0.000 64.000 68.000 72.000 ;
      RECT 0.000 72.000 12.000 76.000 ;
      RECT 0.000 76.000 16.000 80.000 ;
      RECT 0.000 80.000 52.000 84.000 ;
      RECT 0.000 84.000 44.000 88.000 ;
      RECT 4.000 0.000 12.000 4.000 ;
      RECT 4.000 8.000 32.000 12.000 ;
      RECT 8.000 88.000 12.000 96.000 ;
      RECT 16.000 0.000 20.000 4.000 ;
      RECT 16.000 72.000 20.000 80.000 ;
      RECT 24.000 0.000 26.105 4.000 ;
      RECT 24.000 44.000 64.000 48.000 ;
      RECT 24.000 72.000 44.000 80.000 ;
      RECT 24.000 88.000 24.590 99.210 ;
      RECT 24.000 99.210 24.210 100.000 ;
      RECT 24.590 88.000 28.000 100.000 ;
      RECT 26.105 1.200 32.000 4.000 ;
      RECT 36.000 8.000 64.000 28.000 ;
      RECT 36.000 36.000 48.000 40.000 ;
      RECT 40.000 1.200 44.000 4.000 ;
      RECT 48.000 1.200 50.875 4.000 ;
      RECT 48.000 84.000 52.000 96.000 ;
      RECT 50.875 0.000 52.000 4.000 ;
      RECT 52.000 32.000 80.000 40.000 ;
      RECT 52.000 72.000 56.000 84.000 ;
      RECT 56.000 72.000 56.390 99.210 ;
      RECT 56.000 99.210 56.010 100.000 ;
      RECT 56.390 72.000 60.000 100.000 ;
      RECT 60.000 0.000 64.000 4.000 ;
      RECT 64.000 8.000 76.000 32.000 ;
      RECT 68.000 0.000 72.000 8.000 ;
      RECT 68.000 40.000 72.000 76.000 ;
      RECT 72.000 40.000 76.000 96.000 ;
      RECT 76.000 4.000 80.000 32.000 ;
      RECT 76.000 40.000 80.000 72.000 ;
    LAYER Metal3 ;
      RECT 0.000 12.000 64.000 16.000 ;
      RECT 0.000 28.000 72.000 32.000 ;
      RECT 0.000 32.000 80.000 36.000 ;
      RECT 0.000 44.000 64.000 48.000 ;
      RECT 0.000 48.000 72.000 52.000 ;
      RECT 0.000 52.000 76.000 56.000 ;
      RECT 4.000 4.000 68.000 12.000 ;
      RECT 4.000 20.000 24.000 24.000 ;
      RECT 4.000 24.000 16.000 28.000 ;
      RECT 4.000 36.000 12.000 40.000 ;
      RECT 4.000 40.000 76.000 44.000 ;
      RECT 4.000 56.000 64.000 60.000 ;
      RECT 4.000 64.000 60.000 68.000 ;
      RECT 4.000 80.000 56.000 84.000 ;
      RECT 8.000 16.000 68.000 20.000 ;
      RECT 8.000 60.000 72.000 64.000 ;
      RECT 8.000 68.000 76.000 72.000 ;
      RECT 8.000 92.000 12.000 96.000 ;
      RECT 12.000 76.000 36.000 80.000 ;
      RECT 16.000 0.000 52.000 4.000 ;
      RECT 36.000 20.000 68.000 28.000 ;
      RECT 36.000 36.000 48.000 40.000 ;
      RECT 48.000 92.000 52.000 96.000 ;
      RECT 52.000 36.000 76.000 40.000 ;
      RECT 68.000 4.000 80.000 8.000 ;
      RECT 68.000 8.000 72.000 20.000 ;
      RECT 68.000 92.000 76.000 96.000 ;
      RECT 72.000 56.000 76.000 64.000 ;
      RECT 76.000 48.000 78.250 48.400 ;
      RECT 76.000 48.400 78.550 56.000 ;
      RECT 76.000 56.000 80.000 68.000 ;
      RECT 78.550 48.000 80.000 56.000 ;
    LAYER Metal4 ;
      RECT 8.000 8.000 24.000 12.000 ;
      RECT 8.000 12.000 32.000 44.000 ;
      RECT 8.000 44.000 32.000 48.000 ;
      RECT 8.000 92.000 12.000 96.000 ;
      RECT 16.000 0.000 20.000 8.000 ;
      RECT 24.000 0.000 28.000 12.000 ;
      RECT 24.000 65.400 32.000 84.000 ;
      RECT 32.000 4.000 36.000 44.000 ;
      RECT 36.000 8.000 44.000 40.000 ;
      RECT 36.000 40.000 48.000 48.000 ;
      RECT 36.000 65.400 40.000 72.000 ;
      RECT 44.000 24.000 48.000 32.000 ;
      RECT 48.000 65.400 52.000 84.000 ;
      RECT 48.000 92.000 52.000 96.000 ;
      RECT 52.000 4.000 56.000 48.000 ;
      RECT 68.000 92.000 72.000 96.000 ;
      RECT 76.000 65.400 80.000 84.000 ;
    LAYER Metal5 ;
      RECT 0.000 16.000 32.000 28.000 ;
      RECT 0.000 68.000 80.000 96.000 ;
      RECT 4.000 40.000 12.000 44.000 ;
      RECT 8.000 44.000 28.000 64.000 ;
      RECT 8.000 96.000 12.000 100.000 ;
      RECT 16.000 40.000 20.000 44.000 ;
      RECT 28.000 44.000 64.000 68.000 ;
      RECT 32.000 20.000 36.000 24.000 ;
      RECT 40.000 16.000 44.000 20.000 ;
      RECT 40.000 40.000 48.000 44.000 ;
      RECT 44.000 24.000 48.000 32.000 ;
      RECT 48.000 96.000 52.000 100.000 ;
      RECT 68.000 96.000 76.000 100.000 ;
      RECT 72.000 0.000 80.000 44.000 ;
    LAYER TopMetal1 ;
      RECT 0.000 16.000 80.000 31.000 ;
      RECT 0.000 68.000 80.000 100.000 ;
      RECT 8.000 45.000 60.000 52.000 ;
      RECT 12.000 52.000 28.000 64.000 ;
      RECT 28.000 52.000 60.000 68.000 ;
    LAYER TopMetal2 ;
      RECT 0.000 29.000 8.000 71.000 ;
      RECT 8.000 44.000 16.000 52.000 ;
      RECT 24.000 44.000 36.000 52.000 ;
  END
END QDEC2

END LIBRARY
