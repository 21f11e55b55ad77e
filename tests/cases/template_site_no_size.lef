VERSION 5.7 ;
SITE caloxa_site
  CLASS CORE ;
  SYMMETRY Y ;
END caloxa_site
END LIBRARY
