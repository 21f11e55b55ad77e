VERSION 5.7 ;
SITE caloxa_site
  CLASS CORE ;
  SYMMETRY X Y ;
  SIZE 0.480 BY 4.070 ;
END caloxa_site
END LIBRARY
