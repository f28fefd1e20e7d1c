# Hand-written test case: LEF abstracts of the test cells, sizes only
VERSION 5.7 ;

MACRO ilex_try_nand2_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 1.92 BY 3.78 ;
  SITE CoreSite ;
END ilex_try_nand2_1

MACRO ilex_try_dff_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 9.6 BY 3.78 ;
  SITE CoreSite ;
END ilex_try_dff_1

END LIBRARY
