VERSION 5.7 ;
MACRO test__no_height
  CLASS CORE ;
  SIZE 1.380 BY ;
END test__no_height
MACRO test__word_width
  CLASS CORE ;
  SIZE wide BY 2.720 ;
END test__word_width
MACRO test__two_sizes
  CLASS CORE ;
  SIZE 1.380 BY 2.720 ;
  SIZE 2.760 BY 2.720 ;
END test__two_sizes
MACRO test__no_size
  CLASS CORE ;
END test__no_size
MACRO test__negative
  CLASS CORE ;
  SIZE -1.380 BY 2.720 ;
END test__negative
MACRO test__zero_width
  CLASS CORE ;
  SIZE 0.000 BY 2.720 ;
END test__zero_width
MACRO test__zero_height
  CLASS CORE ;
  SIZE 1.380 BY 0 ;
END test__zero_height
MACRO test__negative_height
  CLASS CORE ;
  SIZE 1.380 BY -0.001 ;
END test__negative_height
MACRO test__smallest
  CLASS CORE ;
  SIZE 0.001 BY 0.001 ;
END test__smallest
MACRO test__good
  CLASS CORE ;
  SIZE 0.460 BY 2.720 ;
END test__good
END LIBRARY
