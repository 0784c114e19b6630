VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO QTAP
  CLASS PAD SPACER ;
  ORIGIN 0.000 0.000 ;
  FOREIGN QTAP 0.000 0.000 ;
  SIZE 22.000 BY 180.000 ;
  SYMMETRY X Y R90 ;
  SITE sg13g2_ioSite ;
  PIN IOVDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 6.000 22.000 61.000 ;
      LAYER Metal3 ;
        RECT 0.000 66.000 22.000 91.500 ;
        RECT 0.000 93.500 22.000 119.000 ;
      LAYER Metal4 ;
        RECT 0.000 66.000 22.000 91.500 ;
        RECT 0.000 93.500 22.000 119.000 ;
      LAYER Metal5 ;
        RECT 0.000 66.000 22.000 91.500 ;
        RECT 0.000 93.500 22.000 119.000 ;
      LAYER TopMetal1 ;
        RECT 0.000 66.000 22.000 91.500 ;
        RECT 0.000 93.500 22.000 119.000 ;
      LAYER TopMetal2 ;
        RECT 0.000 67.500 22.000 90.000 ;
        RECT 0.000 95.000 22.000 117.500 ;
        RECT 4.500 117.500 17.500 180.000 ;
    END
  END IOVDD
  PIN IOVSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 65.000 22.000 140.170 ;
      LAYER Metal3 ;
        RECT 0.000 7.000 22.000 32.500 ;
        RECT 0.000 34.500 22.000 60.000 ;
        RECT 0.000 126.000 22.000 134.000 ;
      LAYER Metal4 ;
        RECT 0.000 7.000 22.000 32.500 ;
        RECT 0.000 34.500 22.000 60.000 ;
        RECT 0.000 126.000 22.000 134.000 ;
      LAYER Metal5 ;
        RECT 0.000 7.000 22.000 32.500 ;
        RECT 0.000 34.500 22.000 60.000 ;
        RECT 0.000 126.000 22.000 134.000 ;
      LAYER TopMetal1 ;
        RECT 0.000 7.000 22.000 32.500 ;
        RECT 0.000 34.500 22.000 60.000 ;
        RECT 0.000 126.000 22.000 134.000 ;
      LAYER TopMetal2 ;
        RECT 0.000 8.500 22.000 31.000 ;
        RECT 0.000 36.000 22.000 58.500 ;
        RECT 0.000 127.500 2.500 132.500 ;
        RECT 19.500 127.500 22.000 132.500 ;
    END
  END IOVSS
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 160.000 22.000 178.000 ;
      LAYER Metal4 ;
        RECT 0.000 140.000 22.000 155.800 ;
      LAYER Metal5 ;
        RECT 0.000 140.000 22.000 158.000 ;
      LAYER TopMetal1 ;
        RECT 0.000 140.000 22.000 158.000 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 140.000 22.000 158.000 ;
      LAYER Metal4 ;
        RECT 0.000 162.200 22.000 178.000 ;
      LAYER Metal5 ;
        RECT 0.000 160.000 22.000 178.000 ;
      LAYER TopMetal1 ;
        RECT 0.000 160.000 22.000 178.000 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.000 148.000 22.000 152.000 ;
      RECT 0.000 156.000 22.000 160.000 ;
      RECT 0.000 164.000 22.000 168.000 ;
    LAYER TopMetal2 ;
      RECT 4.000 90.000 20.000 95.000 ;
  END
END QTAP

END LIBRARY
