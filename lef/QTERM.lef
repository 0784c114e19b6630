VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO QTERM
  CLASS BLOCK ;
  ORIGIN 0.000 0.000 ;
  FOREIGN QTERM 0.000 0.000 ;
  SIZE 80.000 BY 30.000 ;
  SYMMETRY X Y ;
  PIN FOLLOWER
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 30.510 27.000 46.470 30.000 ;
    END
  END FOLLOWER
  PIN PAD
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 30.510 0.000 46.470 3.000 ;
    END
  END PAD
  PIN VCC
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER TopMetal2 ;
        RECT 0.000 17.000 80.000 29.000 ;
    END
  END VCC
  PIN VEE
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER TopMetal1 ;
        RECT 0.000 1.000 80.000 13.000 ;
    END
  END VEE
  OBS
    LAYER Metal1 ;
      RECT 8.000 4.000 12.000 8.000 ;
      RECT 28.000 12.000 48.000 20.000 ;
    LAYER Metal2 ;
      RECT 8.000 4.000 12.000 8.000 ;
      RECT 28.000 0.000 30.510 3.000 ;
      RECT 28.000 3.000 46.470 27.000 ;
      RECT 28.000 27.000 30.510 28.000 ;
      RECT 46.470 0.000 48.000 28.000 ;
    LAYER Metal3 ;
      RECT 8.000 4.000 12.000 8.000 ;
    LAYER Metal4 ;
      RECT 8.000 4.000 12.000 8.000 ;
    LAYER Metal5 ;
      RECT 8.000 4.000 12.000 8.000 ;
    LAYER TopMetal1 ;
      RECT 0.000 16.000 80.000 30.000 ;
  END
END QTERM

END LIBRARY
