VERSION 5.7 ;
MACRO cml_dff_di_1
  CLASS BLOCK ;
  SIZE 12.500 BY 8.000 ;
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
  END D
  PIN D_N
    DIRECTION INPUT ;
    USE SIGNAL ;
  END D_N
  PIN CK
    DIRECTION INPUT ;
    USE SIGNAL ;
  END CK
  PIN CK_N
    DIRECTION INPUT ;
    USE SIGNAL ;
  END CK_N
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
  END Q
  PIN Q_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
  END Q_N
  PIN VCC
    DIRECTION INOUT ;
    USE POWER ;
  END VCC
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
  END VSS
  PIN VBIAS
    DIRECTION INPUT ;
    USE SIGNAL ;
  END VBIAS
END cml_dff_di_1
END LIBRARY
