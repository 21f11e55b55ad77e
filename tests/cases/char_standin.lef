VERSION 5.7 ;
MACRO caloxa__inv_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 1.92 BY 4.07 ;
  SITE caloxa_site ;
END caloxa__inv_1
MACRO caloxa__buf_2
  CLASS CORE ;
  SIZE 2.88 BY 4.07 ;
END caloxa__buf_2
MACRO caloxa__clkbuf_4
  CLASS CORE ;
  SIZE wide BY 4.07 ;
END caloxa__clkbuf_4
END LIBRARY
