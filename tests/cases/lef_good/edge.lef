# Test case of a block whose pins can all be wired: sig on the lower edge, vss and vcc
# along the left and right edges, and bias inside with its column above left open.

VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO edge
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN edge 0 0 ;
  SIZE 100 BY 50 ;
  PIN sig
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 20 0 22 5 ;
    END
  END sig
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal5 ;
        RECT 0 5 2 45 ;
    END
  END vss
  PIN vcc
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER TopMetal2 ;
        RECT 96 5 100 45 ;
    END
  END vcc
  PIN bias
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal4 ;
        RECT 50 20 51 30 ;  # column open up to TopMetal2
    END
  END bias
  OBS
    LAYER Metal1 ;
        RECT 0 0 100 50 ;
    LAYER Metal2 ;
        RECT 0 0 100 50 ;
    LAYER Metal3 ;
        RECT 0 0 20 5 ;
        RECT 22 0 100 5 ;
        RECT 0 5 100 50 ;
    LAYER Metal4 ;
        RECT 0 0 100 20 ;
        RECT 0 20 50 30 ;
        RECT 51 20 100 30 ;
        RECT 0 30 100 50 ;
    LAYER Metal5 ;
        RECT 0 0 100 5 ;
        RECT 2 5 100 20 ;
        RECT 2 20 50 30 ;
        RECT 51 20 100 30 ;
        RECT 2 30 100 45 ;
        RECT 0 45 100 50 ;
    LAYER TopMetal1 ;
        RECT 0 0 100 5 ;
        RECT 2 5 100 20 ;
        RECT 2 20 50 30 ;
        RECT 51 20 100 30 ;
        RECT 2 30 100 45 ;
        RECT 0 45 100 50 ;
    LAYER TopMetal2 ;
        RECT 0 0 100 5 ;
        RECT 2 5 96 20 ;
        RECT 2 20 50 30 ;
        RECT 51 20 96 30 ;
        RECT 2 30 96 45 ;
        RECT 0 45 100 50 ;
  END
END edge

END LIBRARY
