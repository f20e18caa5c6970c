VERSION 5.8 ;
MACRO uguisu_half_c_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 1.920 BY 3,780 ;
  SITE CoreSite ;
END uguisu_half_c_1
END LIBRARY
