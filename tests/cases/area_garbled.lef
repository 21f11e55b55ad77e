# A cell LEF whose size has lost its height

VERSION 5.7 ;
MACRO caloxa__buf_2
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 2.880 BY ;
  SITE caloxa_site ;
END caloxa__buf_2
END LIBRARY
