VERSION 5.7 ;
MACRO small
  CLASS BLOCK ;
  SIZE 20.000 BY 10.000 ;
  PIN a
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 4.900 9.000 5.100 10.000 ;
    END
  END a
  PIN y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 19.400 2.800 20.000 3.200 ;
    END
  END y
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met4 ;
        RECT 12.000 0.000 13.600 8.000 ;
      LAYER met4 ;
        RECT 2.000 0.000 3.600 8.000 ;
    END
  END vss
  OBS
    LAYER met1 ;
      RECT 0.000 0.000 20.000 9.000 ;
  END
END small
END LIBRARY
