VERSION 5.7 ;
SITE caloxa_site
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.480 BY 4.075 ;
END caloxa_site
END LIBRARY
