# Deliberate test case with a buried pin. It is not the written abstract of the core.
# Pin iref is a 0.8 um wide Metal3 stub inside the block. The Metal3 OBS boxes it in
# on every side and Metal4, Metal5, TopMetal1 and TopMetal2 are obstructed over it,
# so it can be reached from no side and no layer. Every other pin can be wired.

VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO gl_core
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN gl_core 0 0 ;
  SIZE 200 BY 100 ;
  PIN b1
    DIRECTION INOUT ;
    USE ANALOG ;
    PORT
      LAYER TopMetal1 ;
        RECT 40 0 45 1 ;
    END
  END b1
  PIN c1
    DIRECTION INOUT ;
    USE ANALOG ;
    PORT
      LAYER TopMetal1 ;
        RECT 40 99 50 100 ;
    END
  END c1
  PIN vcc
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER TopMetal2 ;
        RECT 0 60 6 80 ;
    END
  END vcc
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal5 ;
        RECT 60 0 70 2 ;
    END
  END vss
  PIN iref
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal3 ;
        RECT 120 40 120.8 50 ;
    END
  END iref
  PIN range
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 140 40 140.8 50 ;
    END
  END range
  OBS
    LAYER Metal1 ;
        RECT 0 0 200 100 ;
    LAYER Metal2 ;
        RECT 0 0 200 100 ;
    LAYER Metal3 ;
        RECT 0 0 200 40 ;
        RECT 0 40 120 50 ;
        RECT 120.8 40 140 50 ;
        RECT 140.8 40 200 50 ;
        RECT 0 50 200 100 ;
    LAYER Metal4 ;
        RECT 0 0 200 40 ;
        RECT 0 40 140 50 ;
        RECT 140.8 40 200 50 ;
        RECT 0 50 200 100 ;
    LAYER Metal5 ;
        RECT 0 0 60 2 ;
        RECT 70 0 200 2 ;
        RECT 0 2 200 40 ;
        RECT 0 40 140 50 ;
        RECT 140.8 40 200 50 ;
        RECT 0 50 200 100 ;
    LAYER TopMetal1 ;
        RECT 0 0 40 1 ;
        RECT 45 0 60 1 ;
        RECT 70 0 200 1 ;
        RECT 0 1 60 2 ;
        RECT 70 1 200 2 ;
        RECT 0 2 200 40 ;
        RECT 0 40 140 50 ;
        RECT 140.8 40 200 50 ;
        RECT 0 50 200 99 ;
        RECT 0 99 40 100 ;
        RECT 50 99 200 100 ;
    LAYER TopMetal2 ;
        RECT 0 0 60 2 ;
        RECT 70 0 200 2 ;
        RECT 0 2 200 40 ;
        RECT 0 40 140 50 ;
        RECT 140.8 40 200 50 ;
        RECT 0 50 200 60 ;
        RECT 6 60 200 80 ;
        RECT 0 80 200 100 ;
  END
END gl_core

END LIBRARY
