VERSION 5.8 ;
MACRO ogsp_test_pg
  CLASS CORE ;
  SIZE 4.80 BY 3.78 ;
  SITE CoreSite ;
END ogsp_test_pg
MACRO test_latch
  CLASS CORE ;
  SIZE 7.20 BY 3.78 ;
END test_latch
MACRO test_fill
  CLASS CORE SPACER ;
  SIZE 0.48 BY 3.78 ;
END test_fill
END LIBRARY
