VERSION 5.8 ;
MACRO ifdyn_ccd_or16_1
  CLASS CORE ;
  SIZE 14.88 BY 3.78 ;
  PIN CLK
    DIRECTION INPUT ;
  END CLK
  PIN A0_N
    DIRECTION INPUT ;
  END A0_N
  PIN A1_N
    DIRECTION INPUT ;
  END A1_N
  PIN Y
    DIRECTION OUTPUT ;
  END Y
END ifdyn_ccd_or16_1
END LIBRARY
