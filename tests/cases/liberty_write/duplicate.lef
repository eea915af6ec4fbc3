VERSION 5.7 ;
MACRO test__twice
  SIZE 1.380 BY 2.720 ;
END test__twice
MACRO test__twice
  SIZE 2.760 BY 2.720 ;
END test__twice
END LIBRARY
