VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO QARRAY2
  CLASS BLOCK ;
  ORIGIN 0.000 0.000 ;
  FOREIGN QARRAY2 0.000 0.000 ;
  SIZE 400.000 BY 130.000 ;
  SYMMETRY X Y ;
  PIN B0IN0
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 136.010 129.210 136.390 130.000 ;
    END
  END B0IN0
  PIN B0IN1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 296.010 129.210 296.390 130.000 ;
    END
  END B0IN1
  PIN B0OUT0
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 216.010 99.210 216.390 100.000 ;
    END
  END B0OUT0
  PIN B0OUT1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 376.010 99.210 376.390 100.000 ;
    END
  END B0OUT1
  PIN B1IN0
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 104.210 129.210 104.590 130.000 ;
    END
  END B1IN0
  PIN B1IN1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 264.210 129.210 264.590 130.000 ;
    END
  END B1IN1
  PIN B1OUT0
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 184.210 99.210 184.590 100.000 ;
    END
  END B1OUT0
  PIN B1OUT1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 344.210 99.210 344.590 100.000 ;
    END
  END B1OUT1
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
  PIN PADIN0
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 186.105 0.000 210.875 1.200 ;
    END
  END PADIN0
  PIN PADIN1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 346.105 0.000 370.875 1.200 ;
    END
  END PADIN1
  PIN PADOUT0
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 110.510 0.000 126.470 3.000 ;
    END
  END PADOUT0
  PIN PADOUT1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 270.510 0.000 286.470 3.000 ;
    END
  END PADOUT1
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
      RECT 240.000 52.000 272.000 60.000 ;
      RECT 240.000 60.000 276.000 68.000 ;
      RECT 240.000 68.000 260.000 72.000 ;
      RECT 240.000 76.000 268.000 88.000 ;
      RECT 240.000 88.000 316.000 92.000 ;
      RECT 240.000 100.000 260.000 112.000 ;
      RECT 244.000 72.000 260.000 76.000 ;
      RECT 248.000 4.000 252.000 8.000 ;
      RECT 260.000 32.000 280.000 36.000 ;
      RECT 260.000 36.000 276.000 40.000 ;
      RECT 260.000 96.000 264.000 112.000 ;
      RECT 264.000 40.000 276.000 44.000 ;
      RECT 264.000 68.000 304.000 76.000 ;
      RECT 264.000 96.000 268.000 108.000 ;
      RECT 268.000 12.000 288.000 20.000 ;
      RECT 272.000 76.000 320.000 80.000 ;
      RECT 272.000 80.000 304.000 88.000 ;
      RECT 272.000 96.000 312.000 100.000 ;
      RECT 276.000 52.000 308.000 60.000 ;
      RECT 280.000 32.000 296.000 40.000 ;
      RECT 280.000 60.000 316.000 68.000 ;
      RECT 300.000 32.000 312.000 36.000 ;
      RECT 300.000 40.000 312.000 44.000 ;
      RECT 308.000 72.000 316.000 76.000 ;
      RECT 320.000 4.000 380.000 8.000 ;
      RECT 320.000 8.000 352.000 16.000 ;
      RECT 320.000 16.000 376.000 32.000 ;
      RECT 320.000 32.000 400.000 36.000 ;
      RECT 320.000 36.000 360.000 44.000 ;
      RECT 320.000 44.000 360.000 52.000 ;
      RECT 320.000 52.000 348.000 56.000 ;
      RECT 320.000 64.000 328.000 68.000 ;
      RECT 320.000 68.000 332.000 72.000 ;
      RECT 320.000 80.000 376.000 84.000 ;
      RECT 320.000 84.000 364.000 88.000 ;
      RECT 324.000 0.000 332.000 4.000 ;
      RECT 336.000 0.000 340.000 4.000 ;
      RECT 336.000 68.000 388.000 72.000 ;
      RECT 344.000 0.000 352.000 4.000 ;
      RECT 352.000 52.000 356.000 56.000 ;
      RECT 356.000 8.000 372.000 16.000 ;
      RECT 356.000 76.000 368.000 80.000 ;
      RECT 360.000 0.000 364.000 4.000 ;
      RECT 360.000 44.000 364.000 56.000 ;
      RECT 364.000 36.000 368.000 52.000 ;
      RECT 368.000 0.000 372.000 4.000 ;
      RECT 368.000 36.000 384.000 44.000 ;
      RECT 368.000 52.000 396.000 56.000 ;
      RECT 376.000 8.000 388.000 24.000 ;
      RECT 380.000 0.000 384.000 8.000 ;
      RECT 388.000 0.000 392.000 16.000 ;
      RECT 388.000 36.000 396.000 40.000 ;
      RECT 388.000 68.000 396.000 76.000 ;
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
      RECT 156.000 52.000 304.000 56.000 ;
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
      RECT 160.000 64.000 300.000 72.000 ;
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
      RECT 212.000 32.000 228.000 40.000 ;
      RECT 212.000 72.000 216.000 84.000 ;
      RECT 216.000 72.000 216.390 99.210 ;
      RECT 216.000 99.210 216.010 100.000 ;
      RECT 216.390 72.000 220.000 100.000 ;
      RECT 220.000 0.000 224.000 4.000 ;
      RECT 224.000 8.000 236.000 32.000 ;
      RECT 228.000 0.000 232.000 8.000 ;
      RECT 228.000 32.000 240.000 44.000 ;
      RECT 228.000 44.000 244.000 52.000 ;
      RECT 228.000 56.000 308.000 60.000 ;
      RECT 228.000 60.000 316.000 64.000 ;
      RECT 228.000 72.000 236.000 76.000 ;
      RECT 232.000 76.000 236.000 96.000 ;
      RECT 236.000 4.000 240.000 32.000 ;
      RECT 240.000 72.000 252.000 76.000 ;
      RECT 240.000 76.000 336.000 80.000 ;
      RECT 240.000 80.000 248.000 84.000 ;
      RECT 240.000 84.000 300.000 92.000 ;
      RECT 240.000 92.000 248.000 100.000 ;
      RECT 240.000 100.000 256.000 104.000 ;
      RECT 240.000 104.000 252.000 108.000 ;
      RECT 240.000 108.000 264.000 112.000 ;
      RECT 248.000 4.000 252.000 8.000 ;
      RECT 256.000 72.000 260.000 76.000 ;
      RECT 256.000 80.000 260.000 84.000 ;
      RECT 256.000 92.000 264.000 108.000 ;
      RECT 260.000 32.000 280.000 36.000 ;
      RECT 260.000 36.000 272.000 44.000 ;
      RECT 260.000 44.000 264.000 52.000 ;
      RECT 264.000 72.000 296.000 76.000 ;
      RECT 264.000 92.000 264.590 129.210 ;
      RECT 264.000 129.210 264.210 130.000 ;
      RECT 264.590 92.000 268.000 130.000 ;
      RECT 268.000 0.000 270.510 3.000 ;
      RECT 268.000 3.000 286.470 32.000 ;
      RECT 268.000 80.000 276.000 84.000 ;
      RECT 272.000 36.000 276.000 52.000 ;
      RECT 272.000 92.000 296.000 100.000 ;
      RECT 280.000 32.000 286.470 40.000 ;
      RECT 284.000 80.000 288.000 84.000 ;
      RECT 286.470 0.000 288.000 40.000 ;
      RECT 288.000 28.000 296.000 40.000 ;
      RECT 296.000 28.000 312.000 36.000 ;
      RECT 296.000 92.000 296.390 129.210 ;
      RECT 296.000 129.210 296.010 130.000 ;
      RECT 296.390 92.000 300.000 130.000 ;
      RECT 300.000 40.000 312.000 44.000 ;
      RECT 300.000 64.000 316.000 76.000 ;
      RECT 300.000 80.000 308.000 104.000 ;
      RECT 304.000 44.000 308.000 56.000 ;
      RECT 308.000 80.000 316.000 92.000 ;
      RECT 308.000 96.000 312.000 100.000 ;
      RECT 316.000 52.000 388.000 56.000 ;
      RECT 320.000 4.000 388.000 8.000 ;
      RECT 320.000 12.000 352.000 16.000 ;
      RECT 320.000 16.000 356.000 28.000 ;
      RECT 320.000 28.000 380.000 32.000 ;
      RECT 320.000 32.000 372.000 36.000 ;
      RECT 320.000 36.000 332.000 40.000 ;
      RECT 320.000 40.000 384.000 44.000 ;
      RECT 320.000 44.000 328.000 48.000 ;
      RECT 320.000 48.000 380.000 52.000 ;
      RECT 320.000 56.000 380.000 64.000 ;
      RECT 320.000 64.000 388.000 72.000 ;
      RECT 320.000 72.000 332.000 76.000 ;
      RECT 320.000 80.000 372.000 84.000 ;
      RECT 320.000 84.000 364.000 88.000 ;
      RECT 324.000 0.000 332.000 4.000 ;
      RECT 324.000 8.000 352.000 12.000 ;
      RECT 328.000 88.000 332.000 96.000 ;
      RECT 336.000 0.000 340.000 4.000 ;
      RECT 336.000 72.000 340.000 80.000 ;
      RECT 344.000 0.000 346.105 4.000 ;
      RECT 344.000 44.000 384.000 48.000 ;
      RECT 344.000 72.000 364.000 80.000 ;
      RECT 344.000 88.000 344.590 99.210 ;
      RECT 344.000 99.210 344.210 100.000 ;
      RECT 344.590 88.000 348.000 100.000 ;
      RECT 346.105 1.200 352.000 4.000 ;
      RECT 356.000 8.000 384.000 28.000 ;
      RECT 356.000 36.000 368.000 40.000 ;
      RECT 360.000 1.200 364.000 4.000 ;
      RECT 368.000 1.200 370.875 4.000 ;
      RECT 368.000 84.000 372.000 96.000 ;
      RECT 370.875 0.000 372.000 4.000 ;
      RECT 372.000 32.000 400.000 40.000 ;
      RECT 372.000 72.000 376.000 84.000 ;
      RECT 376.000 72.000 376.390 99.210 ;
      RECT 376.000 99.210 376.010 100.000 ;
      RECT 376.390 72.000 380.000 100.000 ;
      RECT 380.000 0.000 384.000 4.000 ;
      RECT 384.000 8.000 396.000 32.000 ;
      RECT 388.000 0.000 392.000 8.000 ;
      RECT 388.000 40.000 392.000 76.000 ;
      RECT 392.000 40.000 396.000 96.000 ;
      RECT 396.000 4.000 400.000 32.000 ;
      RECT 396.000 40.000 400.000 72.000 ;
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
      RECT 236.000 44.000 248.000 48.000 ;
      RECT 236.000 48.000 240.000 64.000 ;
      RECT 236.000 64.000 244.000 68.000 ;
      RECT 240.000 88.000 316.000 92.000 ;
      RECT 244.000 60.000 312.000 68.000 ;
      RECT 244.000 68.000 316.000 72.000 ;
      RECT 244.000 72.000 248.000 76.000 ;
      RECT 244.000 76.000 292.000 80.000 ;
      RECT 244.000 84.000 316.000 88.000 ;
      RECT 244.000 100.000 308.000 104.000 ;
      RECT 244.000 104.000 284.000 108.000 ;
      RECT 248.000 4.000 252.000 8.000 ;
      RECT 248.000 52.000 392.000 56.000 ;
      RECT 252.000 92.000 296.000 96.000 ;
      RECT 260.000 32.000 312.000 36.000 ;
      RECT 260.000 36.000 296.000 40.000 ;
      RECT 260.000 56.000 308.000 60.000 ;
      RECT 260.000 96.000 264.000 100.000 ;
      RECT 264.000 40.000 276.000 44.000 ;
      RECT 268.000 28.000 312.000 32.000 ;
      RECT 268.000 72.000 288.000 76.000 ;
      RECT 272.000 44.000 276.000 48.000 ;
      RECT 272.000 80.000 276.000 84.000 ;
      RECT 276.000 44.000 280.000 52.000 ;
      RECT 284.000 80.000 288.000 84.000 ;
      RECT 292.000 44.000 308.000 48.000 ;
      RECT 300.000 40.000 312.000 44.000 ;
      RECT 300.000 76.000 316.000 80.000 ;
      RECT 300.000 96.000 304.000 100.000 ;
      RECT 308.000 96.000 312.000 100.000 ;
      RECT 316.000 44.000 384.000 48.000 ;
      RECT 316.000 48.000 392.000 52.000 ;
      RECT 316.000 56.000 320.000 60.000 ;
      RECT 320.000 12.000 384.000 16.000 ;
      RECT 320.000 28.000 392.000 32.000 ;
      RECT 320.000 32.000 400.000 36.000 ;
      RECT 324.000 4.000 388.000 12.000 ;
      RECT 324.000 20.000 344.000 24.000 ;
      RECT 324.000 24.000 336.000 28.000 ;
      RECT 324.000 36.000 332.000 40.000 ;
      RECT 324.000 40.000 372.000 44.000 ;
      RECT 324.000 56.000 384.000 60.000 ;
      RECT 324.000 64.000 380.000 68.000 ;
      RECT 324.000 80.000 376.000 84.000 ;
      RECT 328.000 16.000 388.000 20.000 ;
      RECT 328.000 60.000 392.000 64.000 ;
      RECT 328.000 68.000 396.000 72.000 ;
      RECT 328.000 92.000 332.000 96.000 ;
      RECT 332.000 76.000 356.000 80.000 ;
      RECT 336.000 0.000 372.000 4.000 ;
      RECT 356.000 20.000 388.000 28.000 ;
      RECT 356.000 36.000 368.000 40.000 ;
      RECT 368.000 92.000 372.000 96.000 ;
      RECT 372.000 36.000 396.000 44.000 ;
      RECT 388.000 4.000 400.000 8.000 ;
      RECT 388.000 8.000 392.000 20.000 ;
      RECT 388.000 92.000 396.000 96.000 ;
      RECT 392.000 52.000 396.000 64.000 ;
      RECT 396.000 44.000 400.000 68.000 ;
    LAYER Metal4 ;
      RECT 0.000 48.000 400.000 48.250 ;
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
      RECT 0.000 65.400 396.000 68.000 ;
      RECT 2.000 48.250 400.000 65.400 ;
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
      RECT 236.000 68.000 240.000 84.000 ;
      RECT 240.000 44.000 248.000 48.000 ;
      RECT 244.000 68.000 276.000 92.000 ;
      RECT 248.000 4.000 252.000 8.000 ;
      RECT 248.000 96.000 264.000 104.000 ;
      RECT 248.000 104.000 252.000 108.000 ;
      RECT 252.000 40.000 256.000 48.000 ;
      RECT 252.000 92.000 268.000 96.000 ;
      RECT 256.000 104.000 260.000 108.000 ;
      RECT 264.000 40.000 276.000 44.000 ;
      RECT 264.000 96.000 268.000 108.000 ;
      RECT 276.000 44.000 280.000 48.000 ;
      RECT 276.000 68.000 284.000 108.000 ;
      RECT 288.000 76.000 292.000 96.000 ;
      RECT 292.000 36.000 296.000 48.000 ;
      RECT 292.000 68.000 296.000 92.000 ;
      RECT 296.000 40.000 300.000 48.000 ;
      RECT 300.000 40.000 312.000 44.000 ;
      RECT 300.000 96.000 304.000 100.000 ;
      RECT 308.000 96.000 312.000 100.000 ;
      RECT 328.000 8.000 344.000 12.000 ;
      RECT 328.000 12.000 352.000 44.000 ;
      RECT 328.000 44.000 352.000 48.000 ;
      RECT 328.000 92.000 332.000 96.000 ;
      RECT 336.000 0.000 340.000 8.000 ;
      RECT 344.000 0.000 348.000 12.000 ;
      RECT 344.000 68.000 352.000 84.000 ;
      RECT 352.000 4.000 356.000 44.000 ;
      RECT 356.000 8.000 364.000 40.000 ;
      RECT 356.000 40.000 368.000 48.000 ;
      RECT 356.000 68.000 360.000 72.000 ;
      RECT 364.000 24.000 368.000 32.000 ;
      RECT 368.000 68.000 372.000 84.000 ;
      RECT 368.000 92.000 372.000 96.000 ;
      RECT 372.000 4.000 376.000 48.000 ;
      RECT 388.000 92.000 392.000 96.000 ;
      RECT 396.000 65.400 400.000 84.000 ;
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
      RECT 240.000 44.000 316.000 52.000 ;
      RECT 244.000 52.000 264.000 68.000 ;
      RECT 244.000 96.000 252.000 100.000 ;
      RECT 248.000 4.000 252.000 8.000 ;
      RECT 252.000 40.000 256.000 44.000 ;
      RECT 252.000 88.000 256.000 92.000 ;
      RECT 260.000 96.000 264.000 100.000 ;
      RECT 264.000 40.000 280.000 44.000 ;
      RECT 264.000 52.000 276.000 76.000 ;
      RECT 280.000 52.000 316.000 72.000 ;
      RECT 296.000 40.000 312.000 44.000 ;
      RECT 300.000 96.000 304.000 100.000 ;
      RECT 308.000 96.000 312.000 100.000 ;
      RECT 320.000 16.000 352.000 28.000 ;
      RECT 320.000 68.000 400.000 96.000 ;
      RECT 324.000 40.000 332.000 44.000 ;
      RECT 328.000 44.000 348.000 64.000 ;
      RECT 328.000 96.000 332.000 100.000 ;
      RECT 336.000 40.000 340.000 44.000 ;
      RECT 348.000 44.000 384.000 68.000 ;
      RECT 352.000 20.000 356.000 24.000 ;
      RECT 360.000 16.000 364.000 20.000 ;
      RECT 360.000 40.000 368.000 44.000 ;
      RECT 364.000 24.000 368.000 32.000 ;
      RECT 368.000 96.000 372.000 100.000 ;
      RECT 388.000 96.000 396.000 100.000 ;
      RECT 392.000 0.000 400.000 44.000 ;
    LAYER TopMetal1 ;
      RECT 0.000 0.000 400.000 31.000 ;
      RECT 0.000 45.000 400.000 48.000 ;
      RECT 0.000 68.000 400.000 100.000 ;
      RECT 2.000 31.000 400.000 45.000 ;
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
      RECT 240.000 48.000 264.000 52.000 ;
      RECT 244.000 52.000 264.000 68.000 ;
      RECT 276.000 48.000 312.000 52.000 ;
      RECT 280.000 52.000 312.000 68.000 ;
      RECT 328.000 48.000 380.000 52.000 ;
      RECT 332.000 52.000 348.000 64.000 ;
      RECT 348.000 52.000 380.000 68.000 ;
    LAYER TopMetal2 ;
      RECT 0.000 16.000 400.000 32.000 ;
      RECT 0.000 32.000 8.000 64.000 ;
      RECT 0.000 64.000 16.000 68.000 ;
      RECT 0.000 68.000 400.000 71.000 ;
      RECT 0.000 99.000 400.000 100.000 ;
      RECT 2.000 71.000 400.000 99.000 ;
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
      RECT 240.000 44.000 252.000 52.000 ;
      RECT 276.000 44.000 288.000 52.000 ;
      RECT 320.000 32.000 328.000 68.000 ;
      RECT 328.000 44.000 336.000 52.000 ;
      RECT 344.000 44.000 356.000 52.000 ;
  END
END QARRAY2

END LIBRARY
