VERSION 5.7 ;
SITE caloxa_site
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.479 BY 4.070 ;
END caloxa_site
END LIBRARY
