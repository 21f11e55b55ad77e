VERSION 5.7 ;
SITE unithd
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.480 BY 4.070 ;
END unithd
END LIBRARY
