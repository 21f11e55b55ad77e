VERSION 5.7 ;
SITE caloxa_site
  SYMMETRY Y ;
  SIZE 0.480 BY 4.070 ;
END caloxa_site
END LIBRARY
