VERSION 5.7 ;
MACRO edge
  CLASS CORE ;
  SIZE 2.300 BY 2.720 ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.000 0.765 1.275 ;
    END
  END A
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 2.300 0.240 ;
    END
  END VGND
  OBS
      LAYER met1 ;
        RECT 2.000 0.300 2.140 2.400 ;
  END
END edge
END LIBRARY
