VERSION 5.8 ;
MACRO flop_2
  CLASS CORE ;
  SIZE 14.40 BY 3.78 ;
END flop_2
MACRO flop
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 13.92 BY 3.78 ;
  PIN D
    DIRECTION INPUT ;
  END D
END flop
MACRO flop_garbled
  CLASS CORE ;
  SIZE 13.92 BY x ;
END flop_garbled
MACRO flop_no_size
  CLASS CORE ;
END flop_no_size
END LIBRARY
