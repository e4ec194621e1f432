# Kit reader case with made-up numbers
VERSION 5.7 ;
MACRO case_other
  CLASS CORE ;
  SIZE 1.5 BY 2.5 ;
END case_other
END LIBRARY
