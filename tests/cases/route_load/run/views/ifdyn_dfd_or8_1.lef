VERSION 5.8 ;
MACRO ifdyn_dfd_or8_1
  CLASS CORE ;
  SIZE 13.44 BY 3.78 ;
  PIN CLK
    DIRECTION INPUT ;
  END CLK
  PIN A0
    DIRECTION INPUT ;
  END A0
  PIN A1
    DIRECTION INPUT ;
  END A1
  PIN Y
    DIRECTION OUTPUT ;
  END Y
END ifdyn_dfd_or8_1
END LIBRARY
