VERSION 5.7 ;
MACRO narrow
  CLASS CORE ;
  SIZE 2.300 BY 2.720 ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.000 0.900 1.160 1.500 ;
    END
  END A
END narrow
MACRO exact
  CLASS CORE ;
  SIZE 2.300 BY 2.720 ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.000 0.900 1.170 1.500 ;
    END
  END A
END exact
END LIBRARY
