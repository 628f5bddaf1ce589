VERSION 5.7 ;
MACRO above_near
  CLASS CORE ;
  SIZE 2.300 BY 2.720 ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.800 1.105 1.370 1.275 ;
    END
  END A
  OBS
      LAYER met1 ;
        RECT 0.500 1.435 1.700 1.575 ;
  END
END above_near
MACRO above_clear
  CLASS CORE ;
  SIZE 2.300 BY 2.720 ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.800 1.105 1.370 1.275 ;
    END
  END A
  OBS
      LAYER met1 ;
        RECT 0.500 1.445 1.700 1.585 ;
  END
END above_clear
MACRO beside_near
  CLASS CORE ;
  SIZE 2.300 BY 2.720 ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.000 1.105 1.170 1.275 ;
    END
  END A
  OBS
      LAYER met1 ;
        RECT 1.330 0.900 1.470 1.500 ;
  END
END beside_near
MACRO beside_clear
  CLASS CORE ;
  SIZE 2.300 BY 2.720 ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.000 1.105 1.170 1.275 ;
    END
  END A
  OBS
      LAYER met1 ;
        RECT 1.340 0.900 1.480 1.500 ;
  END
END beside_clear
MACRO corner_near
  CLASS CORE ;
  SIZE 2.300 BY 2.720 ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.000 1.105 1.170 1.275 ;
    END
  END A
  OBS
      LAYER met1 ;
        RECT 1.320 1.405 1.460 1.545 ;
  END
END corner_near
MACRO corner_clear
  CLASS CORE ;
  SIZE 2.300 BY 2.720 ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.000 1.105 1.170 1.275 ;
    END
  END A
  OBS
      LAYER met1 ;
        RECT 1.330 1.405 1.470 1.545 ;
  END
END corner_clear
MACRO own
  CLASS CORE ;
  SIZE 2.300 BY 2.720 ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.000 1.105 1.170 1.275 ;
      LAYER met1 ;
        RECT 0.500 1.435 1.700 1.575 ;
    END
  END A
END own
MACRO other_pin
  CLASS CORE ;
  SIZE 2.300 BY 2.720 ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.000 1.105 1.170 1.275 ;
    END
  END A
  PIN B
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.500 1.435 1.700 1.575 ;
    END
  END B
END other_pin
END LIBRARY
