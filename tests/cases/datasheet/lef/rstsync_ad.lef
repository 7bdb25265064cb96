VERSION 5.7 ;
MACRO rstsync_ad
  CLASS CORE ;
  SIZE 9.600 BY 3.780 ;
  SITE CoreSite ;
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
  END CLK
  PIN RESET_B
    DIRECTION INPUT ;
    USE SIGNAL ;
  END RESET_B
  PIN RST_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
  END RST_N
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
  END VSS
END rstsync_ad
END LIBRARY
