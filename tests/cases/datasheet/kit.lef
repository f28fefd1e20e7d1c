# Hand-written test case: a kit LEF with its site and two made-up kit cells
VERSION 5.7 ;

SITE CoreSite
  CLASS CORE ;
  SIZE 0.48 BY 3.78 ;
END CoreSite

MACRO sg13g2_try_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 1.44 BY 3.78 ;
  SITE CoreSite ;
END sg13g2_try_1

MACRO sg13g2_try_2
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 11.04 BY 3.78 ;
  SITE CoreSite ;
END sg13g2_try_2

END LIBRARY
