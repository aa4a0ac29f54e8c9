VERSION 5.7 ;
MACRO comparator
  CLASS BLOCK ;
  SIZE 10.000 BY 10.000 ;
  PIN A
    PORT
      LAYER met2 ;
        RECT 0.000 1.000 0.500 ;
    END
  END A
END comparator
END LIBRARY
