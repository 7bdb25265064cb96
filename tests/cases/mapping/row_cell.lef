# lef/rstsync_ad.lef cut down to one shape a pin
VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO rstsync_ad
  CLASS CORE ;
  FOREIGN rstsync_ad ;
  ORIGIN 0.000 0.000 ;
  SIZE 17.760 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 15.915 1.550 16.245 2.050 ;
    END
  END CLK
  PIN RESET_B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.450 2.235 2.880 2.445 ;
    END
  END RESET_B
  PIN RST_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 15.330 1.550 15.630 2.550 ;
    END
  END RST_N
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 17.760 4.000 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 17.760 0.220 ;
    END
  END VSS
END rstsync_ad
END LIBRARY
