VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO QARRAY
  CLASS BLOCK ;
  ORIGIN 0.000 0.000 ;
  FOREIGN QARRAY 0.000 0.000 ;
  SIZE 240.000 BY 130.000 ;
  SYMMETRY X Y ;
  PIN B0IN
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 136.010 129.210 136.390 130.000 ;
    END
  END B0IN
  PIN B0OUT
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 216.010 99.210 216.390 100.000 ;
    END
  END B0OUT
  PIN B1IN
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 104.210 129.210 104.590 130.000 ;
    END
  END B1IN
  PIN B1OUT
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 184.210 99.210 184.590 100.000 ;
    END
  END B1OUT
  PIN IREF0
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 0.000 48.250 2.000 48.550 ;
    END
  END IREF0
  PIN IREF1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 0.000 48.850 2.000 49.150 ;
    END
  END IREF1
  PIN IREF10
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 0.000 54.250 2.000 54.550 ;
    END
  END IREF10
  PIN IREF11
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 0.000 54.850 2.000 55.150 ;
    END
  END IREF11
  PIN IREF12
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 0.000 55.450 2.000 55.750 ;
    END
  END IREF12
  PIN IREF13
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 0.000 56.050 2.000 56.350 ;
    END
  END IREF13
  PIN IREF14
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 0.000 56.650 2.000 56.950 ;
    END
  END IREF14
  PIN IREF15
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 0.000 57.250 2.000 57.550 ;
    END
  END IREF15
  PIN IREF2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 0.000 49.450 2.000 49.750 ;
    END
  END IREF2
  PIN IREF3
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 0.000 50.050 2.000 50.350 ;
    END
  END IREF3
  PIN IREF4
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 0.000 50.650 2.000 50.950 ;
    END
  END IREF4
  PIN IREF5
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 0.000 51.250 2.000 51.550 ;
    END
  END IREF5
  PIN IREF6
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 0.000 51.850 2.000 52.150 ;
    END
  END IREF6
  PIN IREF7
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 0.000 52.450 2.000 52.750 ;
    END
  END IREF7
  PIN IREF8
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 0.000 53.050 2.000 53.350 ;
    END
  END IREF8
  PIN IREF9
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 0.000 53.650 2.000 53.950 ;
    END
  END IREF9
  PIN PADIN
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 186.105 0.000 210.875 1.200 ;
    END
  END PADIN
  PIN PADOUT
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 110.510 0.000 126.470 3.000 ;
    END
  END PADOUT
  PIN VCC
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER TopMetal2 ;
        RECT 0.000 71.000 2.000 99.000 ;
    END
  END VCC
  PIN VEE
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER TopMetal1 ;
        RECT 0.000 31.000 2.000 45.000 ;
    END
  END VEE
  PIN VR05
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 0.000 58.200 2.000 60.200 ;
    END
  END VR05
  PIN VR15
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 0.000 60.800 2.000 62.800 ;
    END
  END VR15
  PIN VR25
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 0.000 63.400 2.000 65.400 ;
    END
  END VR25
  OBS
    LAYER Metal1 ;
      RECT 0.000 0.000 32.000 8.000 ;
      RECT 0.000 8.000 68.000 16.000 ;
      RECT 0.000 16.000 32.000 32.000 ;
      RECT 0.000 32.000 28.000 36.000 ;
      RECT 0.000 44.000 4.000 48.000 ;
      RECT 0.000 56.000 80.000 60.000 ;
      RECT 0.000 68.000 84.000 72.000 ;
      RECT 0.000 80.000 56.000 84.000 ;
      RECT 0.000 92.000 4.000 100.000 ;
      RECT 8.000 44.000 16.000 48.000 ;
      RECT 20.000 40.000 24.000 48.000 ;
      RECT 24.000 44.000 80.000 48.000 ;
      RECT 36.000 0.000 72.000 8.000 ;
      RECT 36.000 16.000 44.000 28.000 ;
      RECT 36.000 28.000 40.000 36.000 ;
      RECT 40.000 76.000 48.000 80.000 ;
      RECT 44.000 16.000 52.000 36.000 ;
      RECT 56.000 16.000 68.000 32.000 ;
      RECT 56.000 32.000 64.000 36.000 ;
      RECT 56.000 80.000 76.000 88.000 ;
      RECT 68.000 16.000 72.000 36.000 ;
      RECT 68.000 76.000 72.000 80.000 ;
      RECT 72.000 8.000 76.000 16.000 ;
      RECT 72.000 28.000 80.000 36.000 ;
      RECT 76.000 64.000 116.000 68.000 ;
      RECT 76.000 76.000 108.000 88.000 ;
      RECT 80.000 52.000 112.000 60.000 ;
      RECT 80.000 60.000 116.000 64.000 ;
      RECT 80.000 88.000 156.000 92.000 ;
      RECT 80.000 100.000 100.000 112.000 ;
      RECT 84.000 68.000 100.000 76.000 ;
      RECT 88.000 4.000 92.000 8.000 ;
      RECT 100.000 32.000 120.000 36.000 ;
      RECT 100.000 36.000 116.000 40.000 ;
      RECT 100.000 96.000 104.000 112.000 ;
      RECT 104.000 40.000 116.000 44.000 ;
      RECT 104.000 68.000 144.000 76.000 ;
      RECT 104.000 96.000 108.000 108.000 ;
      RECT 108.000 12.000 128.000 20.000 ;
      RECT 112.000 76.000 160.000 80.000 ;
      RECT 112.000 80.000 144.000 88.000 ;
      RECT 112.000 96.000 152.000 100.000 ;
      RECT 116.000 52.000 148.000 60.000 ;
      RECT 120.000 32.000 136.000 40.000 ;
      RECT 120.000 60.000 156.000 68.000 ;
      RECT 140.000 32.000 152.000 36.000 ;
      RECT 140.000 40.000 152.000 44.000 ;
      RECT 148.000 72.000 156.000 76.000 ;
      RECT 160.000 4.000 220.000 8.000 ;
      RECT 160.000 8.000 192.000 16.000 ;
      RECT 160.000 16.000 216.000 32.000 ;
      RECT 160.000 32.000 240.000 36.000 ;
      RECT 160.000 36.000 200.000 44.000 ;
      RECT 160.000 44.000 200.000 52.000 ;
      RECT 160.000 52.000 188.000 56.000 ;
      RECT 160.000 64.000 168.000 68.000 ;
      RECT 160.000 68.000 172.000 72.000 ;
      RECT 160.000 80.000 216.000 84.000 ;
      RECT 160.000 84.000 204.000 88.000 ;
      RECT 164.000 0.000 172.000 4.000 ;
      RECT 176.000 0.000 180.000 4.000 ;
      RECT 176.000 68.000 228.000 72.000 ;
      RECT 184.000 0.000 192.000 4.000 ;
      RECT 192.000 52.000 196.000 56.000 ;
      RECT 196.000 8.000 212.000 16.000 ;
      RECT 196.000 76.000 208.000 80.000 ;
      RECT 200.000 0.000 204.000 4.000 ;
      RECT 200.000 44.000 204.000 56.000 ;
      RECT 204.000 36.000 208.000 52.000 ;
      RECT 208.000 0.000 212.000 4.000 ;
      RECT 208.000 36.000 224.000 44.000 ;
      RECT 208.000 52.000 236.000 56.000 ;
      RECT 216.000 8.000 228.000 24.000 ;
      RECT 220.000 0.000 224.000 8.000 ;
      RECT 228.000 0.000 232.000 16.000 ;
      RECT 228.000 36.000 236.000 40.000 ;
      RECT 228.000 68.000 236.000 76.000 ;
    LAYER Metal2 ;
      RECT 0.000 0.000 32.000 4.000 ;
      RECT 0.000 4.000 36.000 52.000 ;
      RECT 0.000 52.000 144.000 60.000 ;
      RECT 0.000 60.000 24.000 68.000 ;
      RECT 0.000 68.000 140.000 72.000 ;
      RECT 0.000 72.000 32.000 80.000 ;
      RECT 0.000 80.000 88.000 84.000 ;
      RECT 0.000 84.000 4.000 100.000 ;
      RECT 8.000 84.000 12.000 88.000 ;
      RECT 36.000 0.000 72.000 52.000 ;
      RECT 36.000 60.000 156.000 68.000 ;
      RECT 36.000 72.000 72.000 80.000 ;
      RECT 56.000 84.000 112.000 88.000 ;
      RECT 72.000 8.000 80.000 44.000 ;
      RECT 72.000 44.000 84.000 52.000 ;
      RECT 76.000 72.000 92.000 76.000 ;
      RECT 76.000 76.000 176.000 80.000 ;
      RECT 80.000 88.000 112.000 92.000 ;
      RECT 80.000 92.000 88.000 100.000 ;
      RECT 80.000 100.000 96.000 104.000 ;
      RECT 80.000 104.000 92.000 108.000 ;
      RECT 80.000 108.000 104.000 112.000 ;
      RECT 88.000 4.000 92.000 8.000 ;
      RECT 96.000 72.000 100.000 76.000 ;
      RECT 96.000 80.000 100.000 84.000 ;
      RECT 96.000 92.000 104.000 108.000 ;
      RECT 100.000 32.000 120.000 36.000 ;
      RECT 100.000 36.000 112.000 44.000 ;
      RECT 100.000 44.000 104.000 52.000 ;
      RECT 104.000 72.000 136.000 76.000 ;
      RECT 104.000 92.000 104.590 129.210 ;
      RECT 104.000 129.210 104.210 130.000 ;
      RECT 104.590 92.000 108.000 130.000 ;
      RECT 108.000 0.000 110.510 3.000 ;
      RECT 108.000 3.000 126.470 32.000 ;
      RECT 108.000 80.000 116.000 84.000 ;
      RECT 112.000 36.000 116.000 52.000 ;
      RECT 112.000 84.000 136.000 100.000 ;
      RECT 120.000 32.000 126.470 40.000 ;
      RECT 124.000 80.000 128.000 84.000 ;
      RECT 126.470 0.000 128.000 40.000 ;
      RECT 128.000 28.000 136.000 40.000 ;
      RECT 136.000 28.000 152.000 36.000 ;
      RECT 136.000 84.000 136.390 129.210 ;
      RECT 136.000 129.210 136.010 130.000 ;
      RECT 136.390 84.000 140.000 130.000 ;
      RECT 140.000 40.000 152.000 44.000 ;
      RECT 140.000 68.000 156.000 76.000 ;
      RECT 140.000 80.000 148.000 104.000 ;
      RECT 144.000 44.000 148.000 60.000 ;
      RECT 148.000 80.000 156.000 92.000 ;
      RECT 148.000 96.000 152.000 100.000 ;
      RECT 156.000 52.000 228.000 56.000 ;
      RECT 160.000 4.000 228.000 8.000 ;
      RECT 160.000 12.000 192.000 16.000 ;
      RECT 160.000 16.000 196.000 28.000 ;
      RECT 160.000 28.000 220.000 32.000 ;
      RECT 160.000 32.000 212.000 36.000 ;
      RECT 160.000 36.000 172.000 40.000 ;
      RECT 160.000 40.000 224.000 44.000 ;
      RECT 160.000 44.000 168.000 48.000 ;
      RECT 160.000 48.000 220.000 52.000 ;
      RECT 160.000 56.000 220.000 64.000 ;
      RECT 160.000 64.000 228.000 72.000 ;
      RECT 160.000 72.000 172.000 76.000 ;
      RECT 160.000 80.000 212.000 84.000 ;
      RECT 160.000 84.000 204.000 88.000 ;
      RECT 164.000 0.000 172.000 4.000 ;
      RECT 164.000 8.000 192.000 12.000 ;
      RECT 168.000 88.000 172.000 96.000 ;
      RECT 176.000 0.000 180.000 4.000 ;
      RECT 176.000 72.000 180.000 80.000 ;
      RECT 184.000 0.000 186.105 4.000 ;
      RECT 184.000 44.000 224.000 48.000 ;
      RECT 184.000 72.000 204.000 80.000 ;
      RECT 184.000 88.000 184.590 99.210 ;
      RECT 184.000 99.210 184.210 100.000 ;
      RECT 184.590 88.000 188.000 100.000 ;
      RECT 186.105 1.200 192.000 4.000 ;
      RECT 196.000 8.000 224.000 28.000 ;
      RECT 196.000 36.000 208.000 40.000 ;
      RECT 200.000 1.200 204.000 4.000 ;
      RECT 208.000 1.200 210.875 4.000 ;
      RECT 208.000 84.000 212.000 96.000 ;
      RECT 210.875 0.000 212.000 4.000 ;
      RECT 212.000 32.000 240.000 40.000 ;
      RECT 212.000 72.000 216.000 84.000 ;
      RECT 216.000 72.000 216.390 99.210 ;
      RECT 216.000 99.210 216.010 100.000 ;
      RECT 216.390 72.000 220.000 100.000 ;
      RECT 220.000 0.000 224.000 4.000 ;
      RECT 224.000 8.000 236.000 32.000 ;
      RECT 228.000 0.000 232.000 8.000 ;
      RECT 228.000 40.000 232.000 76.000 ;
      RECT 232.000 40.000 236.000 96.000 ;
      RECT 236.000 4.000 240.000 32.000 ;
      RECT 236.000 40.000 240.000 72.000 ;
    LAYER Metal3 ;
      RECT 0.000 24.000 76.000 28.000 ;
      RECT 0.000 28.000 80.000 36.000 ;
      RECT 0.000 44.000 88.000 48.000 ;
      RECT 0.000 56.000 80.000 60.000 ;
      RECT 0.000 68.000 80.000 72.000 ;
      RECT 0.000 80.000 72.000 84.000 ;
      RECT 4.000 0.000 16.000 4.000 ;
      RECT 4.000 4.000 48.000 8.000 ;
      RECT 4.000 8.000 80.000 12.000 ;
      RECT 4.000 12.000 68.000 16.000 ;
      RECT 4.000 52.000 80.000 56.000 ;
      RECT 8.000 16.000 72.000 20.000 ;
      RECT 8.000 64.000 12.000 68.000 ;
      RECT 8.000 84.000 76.000 88.000 ;
      RECT 12.000 48.000 80.000 52.000 ;
      RECT 12.000 60.000 20.000 64.000 ;
      RECT 16.000 20.000 20.000 24.000 ;
      RECT 16.000 40.000 72.000 44.000 ;
      RECT 16.000 64.000 24.000 68.000 ;
      RECT 24.000 20.000 80.000 24.000 ;
      RECT 24.000 60.000 28.000 68.000 ;
      RECT 28.000 0.000 60.000 4.000 ;
      RECT 32.000 60.000 36.000 68.000 ;
      RECT 40.000 60.000 44.000 64.000 ;
      RECT 40.000 64.000 64.000 68.000 ;
      RECT 48.000 60.000 56.000 64.000 ;
      RECT 48.000 76.000 68.000 80.000 ;
      RECT 60.000 0.000 72.000 8.000 ;
      RECT 68.000 60.000 72.000 64.000 ;
      RECT 68.000 64.000 84.000 68.000 ;
      RECT 80.000 88.000 156.000 92.000 ;
      RECT 84.000 60.000 152.000 68.000 ;
      RECT 84.000 68.000 156.000 72.000 ;
      RECT 84.000 72.000 88.000 76.000 ;
      RECT 84.000 76.000 132.000 80.000 ;
      RECT 84.000 84.000 156.000 88.000 ;
      RECT 84.000 100.000 148.000 104.000 ;
      RECT 84.000 104.000 124.000 108.000 ;
      RECT 88.000 4.000 92.000 8.000 ;
      RECT 88.000 52.000 232.000 56.000 ;
      RECT 92.000 92.000 136.000 96.000 ;
      RECT 100.000 32.000 152.000 36.000 ;
      RECT 100.000 36.000 136.000 40.000 ;
      RECT 100.000 56.000 148.000 60.000 ;
      RECT 100.000 96.000 104.000 100.000 ;
      RECT 104.000 40.000 116.000 44.000 ;
      RECT 108.000 28.000 152.000 32.000 ;
      RECT 108.000 72.000 128.000 76.000 ;
      RECT 112.000 44.000 116.000 48.000 ;
      RECT 112.000 80.000 116.000 84.000 ;
      RECT 116.000 44.000 120.000 52.000 ;
      RECT 124.000 80.000 128.000 84.000 ;
      RECT 132.000 44.000 148.000 48.000 ;
      RECT 140.000 40.000 152.000 44.000 ;
      RECT 140.000 76.000 156.000 80.000 ;
      RECT 140.000 96.000 144.000 100.000 ;
      RECT 148.000 96.000 152.000 100.000 ;
      RECT 156.000 44.000 224.000 48.000 ;
      RECT 156.000 48.000 232.000 52.000 ;
      RECT 156.000 56.000 160.000 60.000 ;
      RECT 160.000 12.000 224.000 16.000 ;
      RECT 160.000 28.000 232.000 32.000 ;
      RECT 160.000 32.000 240.000 36.000 ;
      RECT 164.000 4.000 228.000 12.000 ;
      RECT 164.000 20.000 184.000 24.000 ;
      RECT 164.000 24.000 176.000 28.000 ;
      RECT 164.000 36.000 172.000 40.000 ;
      RECT 164.000 40.000 212.000 44.000 ;
      RECT 164.000 56.000 224.000 60.000 ;
      RECT 164.000 64.000 220.000 68.000 ;
      RECT 164.000 80.000 216.000 84.000 ;
      RECT 168.000 16.000 228.000 20.000 ;
      RECT 168.000 60.000 232.000 64.000 ;
      RECT 168.000 68.000 236.000 72.000 ;
      RECT 168.000 92.000 172.000 96.000 ;
      RECT 172.000 76.000 196.000 80.000 ;
      RECT 176.000 0.000 212.000 4.000 ;
      RECT 196.000 20.000 228.000 28.000 ;
      RECT 196.000 36.000 208.000 40.000 ;
      RECT 208.000 92.000 212.000 96.000 ;
      RECT 212.000 36.000 236.000 44.000 ;
      RECT 228.000 4.000 240.000 8.000 ;
      RECT 228.000 8.000 232.000 20.000 ;
      RECT 228.000 92.000 236.000 96.000 ;
      RECT 232.000 52.000 236.000 64.000 ;
      RECT 236.000 44.000 240.000 68.000 ;
    LAYER Metal4 ;
      RECT 0.000 48.000 240.000 48.250 ;
      RECT 0.000 48.550 2.000 48.850 ;
      RECT 0.000 49.150 2.000 49.450 ;
      RECT 0.000 49.750 2.000 50.050 ;
      RECT 0.000 50.350 2.000 50.650 ;
      RECT 0.000 50.950 2.000 51.250 ;
      RECT 0.000 51.550 2.000 51.850 ;
      RECT 0.000 52.150 2.000 52.450 ;
      RECT 0.000 52.750 2.000 53.050 ;
      RECT 0.000 53.350 2.000 53.650 ;
      RECT 0.000 53.950 2.000 54.250 ;
      RECT 0.000 54.550 2.000 54.850 ;
      RECT 0.000 55.150 2.000 55.450 ;
      RECT 0.000 55.750 2.000 56.050 ;
      RECT 0.000 56.350 2.000 56.650 ;
      RECT 0.000 56.950 2.000 57.250 ;
      RECT 0.000 57.550 2.000 58.200 ;
      RECT 0.000 60.200 2.000 60.800 ;
      RECT 0.000 62.800 2.000 63.400 ;
      RECT 0.000 65.400 236.000 68.000 ;
      RECT 2.000 48.250 240.000 65.400 ;
      RECT 8.000 0.000 12.000 8.000 ;
      RECT 8.000 24.000 20.000 28.000 ;
      RECT 8.000 28.000 24.000 36.000 ;
      RECT 8.000 44.000 12.000 48.000 ;
      RECT 8.000 68.000 12.000 72.000 ;
      RECT 16.000 16.000 20.000 24.000 ;
      RECT 16.000 36.000 24.000 48.000 ;
      RECT 20.000 68.000 32.000 72.000 ;
      RECT 24.000 24.000 28.000 32.000 ;
      RECT 24.000 72.000 28.000 88.000 ;
      RECT 28.000 0.000 32.000 8.000 ;
      RECT 28.000 44.000 32.000 48.000 ;
      RECT 36.000 24.000 40.000 32.000 ;
      RECT 40.000 32.000 44.000 48.000 ;
      RECT 40.000 68.000 44.000 72.000 ;
      RECT 48.000 8.000 56.000 48.000 ;
      RECT 48.000 68.000 56.000 72.000 ;
      RECT 48.000 72.000 52.000 88.000 ;
      RECT 56.000 0.000 60.000 44.000 ;
      RECT 56.000 44.000 64.000 48.000 ;
      RECT 60.000 68.000 64.000 72.000 ;
      RECT 68.000 68.000 80.000 72.000 ;
      RECT 72.000 72.000 80.000 88.000 ;
      RECT 80.000 44.000 88.000 48.000 ;
      RECT 84.000 68.000 116.000 92.000 ;
      RECT 88.000 4.000 92.000 8.000 ;
      RECT 88.000 96.000 104.000 104.000 ;
      RECT 88.000 104.000 92.000 108.000 ;
      RECT 92.000 40.000 96.000 48.000 ;
      RECT 92.000 92.000 108.000 96.000 ;
      RECT 96.000 104.000 100.000 108.000 ;
      RECT 104.000 40.000 116.000 44.000 ;
      RECT 104.000 96.000 108.000 108.000 ;
      RECT 116.000 44.000 120.000 48.000 ;
      RECT 116.000 68.000 124.000 108.000 ;
      RECT 128.000 76.000 132.000 96.000 ;
      RECT 132.000 36.000 136.000 48.000 ;
      RECT 132.000 68.000 136.000 92.000 ;
      RECT 136.000 40.000 140.000 48.000 ;
      RECT 140.000 40.000 152.000 44.000 ;
      RECT 140.000 96.000 144.000 100.000 ;
      RECT 148.000 96.000 152.000 100.000 ;
      RECT 168.000 8.000 184.000 12.000 ;
      RECT 168.000 12.000 192.000 44.000 ;
      RECT 168.000 44.000 192.000 48.000 ;
      RECT 168.000 92.000 172.000 96.000 ;
      RECT 176.000 0.000 180.000 8.000 ;
      RECT 184.000 0.000 188.000 12.000 ;
      RECT 184.000 68.000 192.000 84.000 ;
      RECT 192.000 4.000 196.000 44.000 ;
      RECT 196.000 8.000 204.000 40.000 ;
      RECT 196.000 40.000 208.000 48.000 ;
      RECT 196.000 68.000 200.000 72.000 ;
      RECT 204.000 24.000 208.000 32.000 ;
      RECT 208.000 68.000 212.000 84.000 ;
      RECT 208.000 92.000 212.000 96.000 ;
      RECT 212.000 4.000 216.000 48.000 ;
      RECT 228.000 92.000 232.000 96.000 ;
      RECT 236.000 65.400 240.000 84.000 ;
    LAYER Metal5 ;
      RECT 0.000 68.000 76.000 100.000 ;
      RECT 4.000 0.000 12.000 8.000 ;
      RECT 4.000 24.000 16.000 28.000 ;
      RECT 4.000 28.000 24.000 36.000 ;
      RECT 8.000 44.000 48.000 52.000 ;
      RECT 8.000 64.000 48.000 68.000 ;
      RECT 12.000 52.000 28.000 64.000 ;
      RECT 24.000 24.000 28.000 32.000 ;
      RECT 28.000 0.000 32.000 8.000 ;
      RECT 32.000 52.000 48.000 64.000 ;
      RECT 36.000 24.000 40.000 32.000 ;
      RECT 40.000 40.000 44.000 44.000 ;
      RECT 48.000 24.000 52.000 32.000 ;
      RECT 52.000 44.000 72.000 68.000 ;
      RECT 56.000 24.000 64.000 32.000 ;
      RECT 72.000 0.000 80.000 44.000 ;
      RECT 76.000 84.000 80.000 88.000 ;
      RECT 80.000 44.000 156.000 52.000 ;
      RECT 84.000 52.000 104.000 68.000 ;
      RECT 84.000 96.000 92.000 100.000 ;
      RECT 88.000 4.000 92.000 8.000 ;
      RECT 92.000 40.000 96.000 44.000 ;
      RECT 92.000 88.000 96.000 92.000 ;
      RECT 100.000 96.000 104.000 100.000 ;
      RECT 104.000 40.000 120.000 44.000 ;
      RECT 104.000 52.000 116.000 76.000 ;
      RECT 120.000 52.000 156.000 72.000 ;
      RECT 136.000 40.000 152.000 44.000 ;
      RECT 140.000 96.000 144.000 100.000 ;
      RECT 148.000 96.000 152.000 100.000 ;
      RECT 160.000 16.000 192.000 28.000 ;
      RECT 160.000 68.000 240.000 96.000 ;
      RECT 164.000 40.000 172.000 44.000 ;
      RECT 168.000 44.000 188.000 64.000 ;
      RECT 168.000 96.000 172.000 100.000 ;
      RECT 176.000 40.000 180.000 44.000 ;
      RECT 188.000 44.000 224.000 68.000 ;
      RECT 192.000 20.000 196.000 24.000 ;
      RECT 200.000 16.000 204.000 20.000 ;
      RECT 200.000 40.000 208.000 44.000 ;
      RECT 204.000 24.000 208.000 32.000 ;
      RECT 208.000 96.000 212.000 100.000 ;
      RECT 228.000 96.000 236.000 100.000 ;
      RECT 232.000 0.000 240.000 44.000 ;
    LAYER TopMetal1 ;
      RECT 0.000 0.000 240.000 31.000 ;
      RECT 0.000 45.000 240.000 48.000 ;
      RECT 0.000 68.000 240.000 100.000 ;
      RECT 2.000 31.000 240.000 45.000 ;
      RECT 8.000 48.000 68.000 52.000 ;
      RECT 8.000 64.000 68.000 68.000 ;
      RECT 12.000 52.000 28.000 64.000 ;
      RECT 32.000 52.000 48.000 64.000 ;
      RECT 52.000 52.000 68.000 64.000 ;
      RECT 80.000 48.000 104.000 52.000 ;
      RECT 84.000 52.000 104.000 68.000 ;
      RECT 116.000 48.000 152.000 52.000 ;
      RECT 120.000 52.000 152.000 68.000 ;
      RECT 168.000 48.000 220.000 52.000 ;
      RECT 172.000 52.000 188.000 64.000 ;
      RECT 188.000 52.000 220.000 68.000 ;
    LAYER TopMetal2 ;
      RECT 0.000 16.000 240.000 32.000 ;
      RECT 0.000 32.000 8.000 64.000 ;
      RECT 0.000 64.000 16.000 68.000 ;
      RECT 0.000 68.000 240.000 71.000 ;
      RECT 0.000 99.000 240.000 100.000 ;
      RECT 2.000 71.000 240.000 99.000 ;
      RECT 8.000 44.000 16.000 52.000 ;
      RECT 28.000 44.000 40.000 52.000 ;
      RECT 28.000 64.000 40.000 68.000 ;
      RECT 48.000 44.000 60.000 52.000 ;
      RECT 48.000 64.000 60.000 68.000 ;
      RECT 80.000 44.000 92.000 52.000 ;
      RECT 116.000 44.000 128.000 52.000 ;
      RECT 160.000 32.000 168.000 68.000 ;
      RECT 168.000 44.000 176.000 52.000 ;
      RECT 184.000 44.000 196.000 52.000 ;
  END
END QARRAY

END LIBRARY
